* Eiscap comparator offset referred to the converter input, one mismatch sample

.param cm=0.9
.param ctop=600f

* supply and reference through their source impedances
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
vrefsrc refsrc 0 {vref}
rref refsrc vref 20

* Comparator on CDAC-sized top plates, 100 ohm a side
vtopp srcp 0 dc {cm}
vtopn srcn 0 dc {cm}
rtopp srcp topp 100
rtopn srcn topn 100
ctopp topp 0 {ctop}
ctopn topn 0 {ctop}
vlatch latchsrc 0 pwl(0 0 4.5n 0 5.5n {vdd})
rlatch latchsrc latch 50
* the preamplifier's SAMPLE pin low: its tail is on, as in a conversion
xpre topp topn outp outn 0 vdd 0 preamp
xlatch outp outn latch comp vdd 0 latch
ccomp comp 0 5f

* Front end for the gain from input to top plates: sampler, both DAC sides in the
* MSB trial state, and the preamp as load. SAMPLE falls at 100 ns.
.include $ROOT/spice/cdac.spice
vinp inpsrc 0 dc {cm}
vinn innsrc 0 dc {cm}
rinp inpsrc vinp 100
rinn innsrc vinn 100
vsample sample 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vhigh high 0 {vdd}
vtrim3 trimsrc 0 {vdd}
rtrim3 trimsrc trim3 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xsampler vinp vinn fetopp fetopn sample vref vdd 0 sampler
xdacp fetopp vinp high 0 0 0 0 0 0 0 0 0 sample trim3 trim2 trim1 trim0 0 vref vdd 0 cdac
xdacn fetopn vinn 0 high high high high high high high high high sample trim3 trim2 trim1 trim0 vref vref vdd 0 cdac
xfepre fetopp fetopn feoutp feoutn sample vdd 0 preamp

.control
set num_threads=1
set numdgt=10
save v(comp) v(fetopp) v(fetopn)
let cm = 0.9
let low = -0.256
let high = 0.256
let decision = 0
let heldpos = 0
let heldneg = 0

* gain from the input to the held top plates, after Cx has joined its bits
foreach sign 1 -1
  let vp = cm + $sign * 0.3
  let vn = cm - $sign * 0.3
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.2n 130n
  meas tran heldp find v(fetopp) at=125n
  meas tran heldn find v(fetopn) at=125n
  if $sign > 0
    let const.heldpos = heldp - heldn
  else
    let const.heldneg = heldp - heldn
  end
  destroy
end
alter vinp dc = 0.9
alter vinn dc = 0.9
let gain = (heldpos - heldneg) / 1.2

* decisions at both ends of the search range must differ
let vp = cm + high / 2
let vn = cm - high / 2
alter vtopp dc = $&vp
alter vtopn dc = $&vn
tran 0.1n 18n
meas tran comphigh find v(comp) at=17n
let const.decision = comphigh
destroy
let decidehigh = decision
let vp = cm + low / 2
let vn = cm - low / 2
alter vtopp dc = $&vp
alter vtopn dc = $&vn
tran 0.1n 18n
meas tran complow find v(comp) at=17n
let const.decision = complow
destroy
let decidelow = decision
let flips = abs(decidehigh - decidelow)

* bisection to 0.06 mV at the top plates
let step = 0
while step < 13
  let middle = (low + high) / 2
  let vp = cm + middle / 2
  let vn = cm - middle / 2
  alter vtopp dc = $&vp
  alter vtopn dc = $&vn
  tran 0.1n 18n
  meas tran compmid find v(comp) at=17n
  let const.decision = compmid
  destroy
  if abs(decision - decidehigh) < abs(decision - decidelow)
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let threshold = (low + high) / 2
let offsettop = threshold * 1e3
let offsetsigned = threshold / gain * 1e3
let offset = abs(offsetsigned)
if flips < 0.5
  echo "Error: the decision does not flip within the search range"
else
  if gain < 0.5 or gain > 1
    echo "Error: the top plates did not hold the input"
  else
    echo held_gain = $&gain
    echo offset_top_mv = $&offsettop
    echo offset_signed_mv = $&offsetsigned
    echo offset_mv = $&offset
  end
end
.endc

.end
