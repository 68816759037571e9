* Eiscap comparator preamplifier, resistively loaded NMOS pair

.subckt preamp INP INN OUTP OUTN SAMPLE VDD VSS

* input pair, minimum length to keep the gate charge on the top plates small
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38

* loads
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po_0p35 l=26
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po_0p35 l=26

* output capacitors, top plate on the output
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* bias reference
XRREF VDD BIAS VSS sky130_fd_pr__res_high_po_0p35 l=80
XMREF BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail switch: off while SAMPLE is high, so that the pair carries no current while the
* top plates track and its gate charge does not follow the input
XIENP EN SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIENN EN SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The switch sits in the drain path, so the mirror keeps its Vgs; it drops about 10 mV at the tail current.
XMEN TAIL EN TAILD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, four copies of the reference device
XMT1 TAILD BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TAILD BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 TAILD BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 TAILD BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp
