* Eiscap top-plate sampler, a T switch a side: a top gate from the middle node to TOP,
* an input gate from the input to the middle node, and a clamp that holds the middle
* node at VREF during the hold. The top gate opens first and sets the sampling instant.
* With the clamp on, an off top gate sees 1.2 V on its higher terminal instead of an
* input of up to 1.5 V, which is what kept the first cut from holding its charge at
* ff, 125 C and 1.62 V (doc/sampler.rst).

.subckt sampler VINP VINN TOPP TOPN SAMPLE VREF VDD VSS

* GN path, two inverters and a pass gate to match the three inverters of GP
XA1N A1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XA1P A1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT1N A1 VDD A1D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT1P A1 VSS A1D VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The last stages are minimum width on purpose. A slow gate edge lets most of the
* channel charge drain back to the input instead of landing on the top plate.
XA2N GN A1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XA2P GN A1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* GP path
XB1N B1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XB1P B1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB2N B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB2P B2 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB3N GP B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ slow edge, as GN
XB3P GP B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Input-gate phases, three and four inverters after GP, so that the input gates open
* after the top gates: at slow_cold GN2 falls once GP has passed 1.1 V. Their charge
* lands on the middle node, not on TOP, so these edges may be fast.
XC1N C1 GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC1P C1 GP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC2N C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC2P C2 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC3N GN2 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives two 40 um gates
XC3P GN2 C2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
XC4N GP2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
XC4P GP2 GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* Clamp phase, two inverters after GN2: low during the hold once the input gates are off
XC5N C5 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC5P C5 GN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC6N GC C5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XC6P GC C5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* P side: input gate, clamp, top gate and the top gate's half-size dummies
XINP VINP GN2 MIDP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 4.5 times the top gate: its charge lands on the middle node, and the pair in series has 1.2 times the top gate's resistance
XIPP VINP GP2 MIDP VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 as=13.05 ad=13.05 ps=90.58 pd=90.58
XKPP MIDP GC VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds MIDP at VREF in the hold, so the top gate's higher terminal is 1.2 V, not the input
XSNP MIDP GN TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ below the first cut's 11 um: its channel charge sets most of the bow (0.44 LSB at fast_hot against 0.55 at 11 um)
XSPP MIDP GP TOPP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ standard Vt at 0.15 um: 1/40 of the off current of the first cut's 15/0.35 low-Vt PMOS at ff, 125 C, 1.62 V, and less channel charge
XDNP TOPP GP TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ half-size dummies, on during the hold
XDPP TOPP GN TOPP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

* N side, the same
XINN VINN GN2 MIDN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
XIPN VINN GP2 MIDN VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 as=13.05 ad=13.05 ps=90.58 pd=90.58
XKPN MIDN GC VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XSNN MIDN GN TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58
XSPN MIDN GP TOPN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
XDNN TOPN GP TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 as=1.305 ad=1.305 ps=9.58 pd=9.58
XDPN TOPN GN TOPN VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58

.ends sampler
