* Eiscap top-plate sampler, one transmission gate a side

.subckt sampler VINP VINN TOPP TOPN SAMPLE VDD VSS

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

* P side switch and its half-size dummies
XSNP VINP GN TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ about 1.5 kohm with the PMOS at ss, 1.62 V, -40 C
XSPP VINP GP TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ minimum L of the low-Vt PMOS
XDNP TOPP GP TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 as=1.595 ad=1.595 ps=11.58 pd=11.58
XDPP TOPP GN TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 as=2.175 ad=2.175 ps=15.58 pd=15.58

* N side switch and its half-size dummies
XSNN VINN GN TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 as=3.19 ad=3.19 ps=22.58 pd=22.58
XSPN VINN GP TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 as=4.35 ad=4.35 ps=30.58 pd=30.58
XDNN TOPN GP TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 as=1.595 ad=1.595 ps=11.58 pd=11.58
XDPN TOPN GN TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 as=2.175 ad=2.175 ps=15.58 pd=15.58

.ends sampler
