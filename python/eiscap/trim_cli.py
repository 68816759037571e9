"""The eiscap-trim console script."""

import argparse
import sys

from . import trim

EXAMPLE = """\
example:
  eiscap-trim tests/cases/trim_example.csv

prints the chosen codes, their segment error and that of every setting in the table:
  trim_p = 8
  trim_n = 7
  segment_error_lsb = 0.099
  lsb_mv = 2.5314
  settings = 10
  conversions = 7819
  segment_error_lsb.p0_n0 = -1.000
  ...
  segment_error_lsb.p15_n15 = 3.007
"""

DESCRIPTION = f"""\
Pick the TRIMP and TRIMN codes from a tester's table of conversions.

FILE is a CSV with the header {','.join(trim.RECORD_FIELDS)} and one conversion a row.
Blank lines and lines starting with # are skipped. The segment error of each trim
setting is the width of code {trim.CARRY_CODE} over the mean width of codes {trim.WINDOW[0]} to {trim.WINDOW[1]}, less
one, from the code density of a fine ramp whose inputs are at most 1/{trim.MIN_HITS_PER_CODE} LSB apart.

The table must hold every setting the search asks for: the diagonal's ends (0, 0)
and (15, 15), bisection along the diagonal, the square around the crossing, and the
chosen pair's four neighbours. A missing setting is named, and the script fails.
Readings below {trim.CENSORED_LSB} LSB mean that code {trim.CARRY_CODE} is close to missing, and they are
never chosen.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eiscap-trim", description=DESCRIPTION, epilog=EXAMPLE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", metavar="FILE.csv", help="conversions as trim_p,trim_n,input_v,code")
    arguments = parser.parse_args(argv)

    try:
        result = trim.trim_from_records(trim.read_records(arguments.table))
    except (OSError, ValueError) as failure:
        print(f"eiscap-trim: {failure}", file=sys.stderr)
        return 1

    chosen = result.readings[(result.trim_p, result.trim_n)]
    lines = [f"trim_p = {result.trim_p}", f"trim_n = {result.trim_n}",
             f"segment_error_lsb = {result.error:.3f}", f"lsb_mv = {chosen.lsb_v * 1e3:.4f}",
             f"settings = {len(result.readings)}", f"conversions = {len(result.records)}"]
    lines += [f"segment_error_lsb.p{trim_p}_n{trim_n} = {reading.error:.3f}"
              for (trim_p, trim_n), reading in sorted(result.readings.items())]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
