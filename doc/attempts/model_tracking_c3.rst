Model agreement attempt C3: the memory of a rise and of a fall
==============================================================

Change
------

C2 with a third frame at the end of the held deck (the highest input again), so that
each side's memory is the mean of a fall and a rise (commit 5a13c90).

Figures
-------

One ``signoff sim signoff/eiscap.toml tracking --corner fast_hot`` run on the sources of
commit 5a13c90: memory 2.7e-4 and 2.8e-4, ``tracking_agreement_lsb`` 0.259 LSB rms
(0.256 with C2). A fit of the difference to the sine, its slope and its harmonics leaves
0.03 LSB after a lag of the transistors of about 0.23 ns, a gain 0.03% low and 0.12 LSB
of third harmonic. The five corners of the sign-off run are in ``doc/model.rst``.

Outcome
-------

Kept for the memory, which no longer depends on which side falls; the fast corners still
miss. What is left is a dynamic lag and third harmonic of the fast corners' tracking,
which the model's on-resistance table, static held transfer and one extra lag do not
reproduce. The row stands open in ``signoff/pending``.
