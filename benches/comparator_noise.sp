* Eiscap comparator input-referred noise, preamplifier .noise plus a latch estimate

.param cm=0.9
.param vtest=0.25m
.param ctop=600f

* KLU gives wrong .noise results
.options sparse

vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1

* top plates hold their charge during a decision, so the source resistors are kept silent
vtopp srcp 0 dc {cm+vtest/2} ac 0.5
vtopn srcn 0 dc {cm-vtest/2} ac 0.5 180
rtopp srcp topp 100 noisy=0
rtopn srcn topn 100 noisy=0
ctopp topp 0 {ctop}
ctopn topn 0 {ctop}

* latch clock, rising at 5 ns
vlatch latchsrc 0 pwl(0 0 4.5n 0 5.5n {vdd} 15n {vdd})
rlatch latchsrc latch 50

* the preamplifier's SAMPLE pin low: its tail is on, as in a conversion
xpre topp topn outp outn 0 vdd 0 preamp
xlatch outp outn latch comp vdd latchss latch
ccomp comp 0 5f

* latch ground current, which is its tail current while it integrates
vlatchss latchss 0 0

* Load noise. The kit's poly resistors make no noise in .noise, so each load gets a
* plain resistor of its operating value across a 0 V source, whose noise current an
* F source copies across the load. The value comes from a copy of the load resistor
* held at the load's own voltage, read at the operating point.
ecopyvdd copyvdd 0 vdd 0 1
ecopyp copyp 0 outp 0 1
ecopyn copyn 0 outn 0 1
xsensep copyvdd sensep 0 sky130_fd_pr__res_high_po_0p35 l=26
xsensen copyvdd sensen 0 sky130_fd_pr__res_high_po_0p35 l=26
vsensep sensep copyp 0
vsensen sensen copyn 0
vnoisep noisep 0 0
vnoisen noisen 0 0
rnoisep noisep 0 30k
rnoisen noisen 0 30k
fnoisep vdd outp vnoisep 1
fnoisen vdd outn vnoisen 1

* absolute temperature as a node voltage
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1g noisy=0

.control
set num_threads=1

* channel noise factor, and the output fall that starts regeneration
let gamma = 1
let window = 0.4

* load resistance at the operating point
op
let loadp = (v(vdd) - v(outp)) / i(vsensep)
let loadn = (v(vdd) - v(outn)) / i(vsensen)
alter rnoisep = $&loadp
alter rnoisen = $&loadn

* preamplifier gain and bandwidth
ac dec 50 1k 10g
let gainvec = mag(v(outp) - v(outn))
meas ac gain find gainvec at=1k
let corner3 = gain / sqrt(2)
meas ac bandwidth when gainvec=$&corner3 fall=1

* preamplifier output noise, with the latch in reset as its load
noise v(outp,outn) vtopp dec 50 1 100g

* latch integration, from the clock until XN and XP have fallen by the window and the PMOS pair turns on
tran 5p 15n
meas tran vsupply find v(vdd) at=1n
meas tran kelvin find v(kelvin) at=1n
let vmid = vsupply / 2
meas tran tclock when v(xlatch.ck)=$&vmid rise=1
let latchdiff = v(outp) - v(outn)
meas tran vlatchin find latchdiff at=$&tclock
let outcm = (v(xlatch.xn) + v(xlatch.xp)) / 2
let vend = vsupply - window
meas tran tend when outcm=$&vend fall=1
let tint = tend - tclock
let tfrom = tclock + 0.2 * tint
let tto = tclock + 0.8 * tint
meas tran itail avg i(vlatchss) from=$&tfrom to=$&tto
let outdiff = v(xlatch.xp) - v(xlatch.xn)
meas tran vdrain find outdiff at=$&tend

* integration gain G, node capacitance C = (Itail/2)/slope, then 4kT gamma/(G C) + 2kT/(C G^2)
let kt = 1.380649e-23 * kelvin
let integgain = vdrain / vlatchin
let cnode = (itail / 2) * tint / window
let latchvar = 4 * kt * gamma / (integgain * cnode) + 2 * kt / (cnode * integgain^2)
let latchin = sqrt(latchvar)

let gain = ac1.gain
let preampin = noise2.onoise_total / gain
let total = sqrt(preampin^2 + latchvar / gain^2)
let noiseuv = total * 1e6
let preampuv = preampin * 1e6
let latchuv = latchin * 1e6
let bwmhz = ac1.bandwidth / 1e6
let cnodeff = cnode * 1e15
echo noise_uv = $&noiseuv
echo preamp_noise_uv = $&preampuv
echo latch_noise_uv = $&latchuv
echo preamp_gain = $&gain
echo preamp_bandwidth_mhz = $&bwmhz
echo latch_gain = $&integgain
echo latch_node_ff = $&cnodeff
let tintps = tint * 1e12
echo latch_integration_ps = $&tintps
let loadpk = op1.loadp / 1e3
let loadnk = op1.loadn / 1e3
echo load_p_kohm = $&loadpk
echo load_n_kohm = $&loadnk
.endc

.end
