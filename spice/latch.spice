* Eiscap StrongARM latch with NOR SR output stage

.subckt latch INP INN LATCH COMP VDD VSS

* clock buffer
XMB1N CKB LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 $ small, the logic's bridge sees only this gate
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1P CKB LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 $ drives the tail and the four reset gates
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XMB2P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 $ twice the NMOS for equal edges
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail
XM0 TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ half the pair, keeps the kick-back into the preamp small
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
XM1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 $ noise 0.48 mV at tt against 0.66 mV, with little load on the preamp
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
XM3 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ latch time 0.86 ns at slow_cold
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 $ equal to the NMOS, the PMOS only restores the high side
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XM7 XN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 $ small, to load XN little
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 XP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 DN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 $ precharges DN so no memory is left from the last decision
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 DP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffers, so the SR latch loads XN and XP alike whatever it holds
XMIN_N SN XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 $ same load on XN and XP whatever the SR latch holds
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIN_P SN XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP_N SP XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIP_P SP XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, Q = nor(SP, QB) and QB = nor(SN, Q)
XMSQP1 RQ SP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 $ stacked PMOS twice the NMOS
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQP2 Q QB RQ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSQN1 Q SP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBP1 RB SN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSBP2 QB Q RB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSBN1 QB SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverter on QB, matching dummy on Q
XMOP COMP QB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 $ drives the bridge input and 5 fF of wire
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON COMP QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 $ dummy, loads Q like COMP loads QB
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends latch
