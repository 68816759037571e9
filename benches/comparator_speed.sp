* Eiscap comparator speed: 1 mV after an opposite-polarity residue, both signs

.param cm=0.9
.param big=0.3
.param small=1m
.param ctop=600f

* supply through its source resistance
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1

* top plates: CDAC-sized capacitance fed through 100 ohm per side
* -small, +small at 20 ns, -small at 60 ns, +big at 100 ns, -small at 120 ns
vtopp srcp 0 pwl(0 {cm-small/2} 20n {cm-small/2} 20.1n {cm+small/2}
+ 60n {cm+small/2} 60.1n {cm-small/2} 100n {cm-small/2} 100.1n {cm+big/2}
+ 120n {cm+big/2} 120.1n {cm-small/2})
vtopn srcn 0 pwl(0 {cm+small/2} 20n {cm+small/2} 20.1n {cm-small/2}
+ 60n {cm-small/2} 60.1n {cm+small/2} 100n {cm+small/2} 100.1n {cm-big/2}
+ 120n {cm-big/2} 120.1n {cm+small/2})
rtopp srcp topp 100
rtopn srcn topn 100
ctopp topp 0 {ctop}
ctopn topn 0 {ctop}

* latch clock from the logic, 1 ns edges through 50 ohm, decisions at 5, 45, 85, 105 and 145 ns
vlatch latchsrc 0 pwl(0 0 4.5n 0 5.5n {vdd} 14.5n {vdd} 15.5n 0
+ 44.5n 0 45.5n {vdd} 54.5n {vdd} 55.5n 0 84.5n 0 85.5n {vdd} 94.5n {vdd} 95.5n 0
+ 104.5n 0 105.5n {vdd} 114.5n {vdd} 115.5n 0 144.5n 0 145.5n {vdd} 154.5n {vdd} 155.5n 0)
rlatch latchsrc latch 50

* the preamplifier's SAMPLE pin low: its tail is on, as in a conversion
xpre topp topn outp outn 0 vdd 0 preamp
xlatch outp outn latch comp vdd 0 latch

* comparator output: wire and the logic input it drives
ccomp comp 0 5f

.control
set num_threads=1
tran 10p 160n
let dout = v(outp) - v(outn)
meas tran vsupply find v(vdd) at=1n
let vmid = vsupply / 2

* preamp settling to 90% of its final output after each step
meas tran finalpos find dout at=44n
meas tran finalneg find dout at=84n
meas tran finalover find dout at=144n
let thpos = 0.9 * finalpos
let thneg = 0.9 * finalneg
let thover = 0.9 * finalover
meas tran settlepos trig at=20n targ dout val=$&thpos rise=1 td=20n
meas tran settleneg trig at=60n targ dout val=$&thneg fall=1 td=60n
meas tran settleover trig at=120n targ dout val=$&thover fall=1 td=120n

* latch decision from the clock's mid-point to COMP crossing mid-rail
meas tran latchpos trig v(latch) val=$&vmid rise=2 targ v(comp) val=$&vmid rise=1 td=45n
meas tran latchneg trig v(latch) val=$&vmid rise=3 targ v(comp) val=$&vmid fall=1 td=85n
meas tran latchover trig v(latch) val=$&vmid rise=5 targ v(comp) val=$&vmid fall=1 td=145n

let resolvepos = (settlepos + latchpos) * 1e9
let resolveneg = (settleneg + latchneg) * 1e9
let resolve = max(resolvepos, resolveneg)
let latchmax = max(latchpos, latchneg) * 1e9
let gain = abs(finalpos - finalneg) / 2e-3
let overload = (settleover + latchover) * 1e9
echo resolve_ns = $&resolve
echo latch_ns = $&latchmax
echo preamp_gain = $&gain
echo overload_ns = $&overload
.endc

.end
