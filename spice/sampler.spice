* Eiscap top-plate sampler, a T switch a side with bootstrapped NMOS gates

.subckt sampler VINP VINN TOPP TOPN SAMPLE VREF VDD VSS

* top gate phases
XA1N A1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ input buffer, PMOS twice the NMOS throughout for equal edges
XA1P A1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the NMOS
XTTN TT A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the P nodes of both top bootstraps and four gates
XTTP TT A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the NMOS
XHTN HT TT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the top pull-downs XMDT, XMPT and the input chain
XHTP HT TT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the NMOS
XGPN GP TT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width: a slow GP edge drains most of the PMOS charge back to MID
XGPP GP TT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
XDTN DT GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, after GP, so the dummy forms its channel once the PMOS is off
XDTP DT GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
* TT delayed by about 0.5 ns for the bottom-plate pull-downs
XE1N E1 TT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width into the MIM loads, for delay
XE1P E1 TT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
XCE10 E1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ MIM loads set the delay and keep the edges from overshooting VDD
XCE11 E1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XE2N E2 E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as E1
XE2P E2 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
XCE20 E2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XCE21 E2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XHBN1 HB E2 HBM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ rises as TT falls and falls after E2, so XMBT is on early in the hold and off late
XHBN2 HBM TT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as N1
XHBP1 HB E2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel PMOS, each as the series NMOS
XHBP2 HB TT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as P1

* input gate phases, three stages after HT so the input gates switch after the top gates
XC1N C1 HT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
XC1P C1 HT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the NMOS
XC2N C2 C1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
XC2P C2 C1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the NMOS
XTIN TI C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the input bootstrap P nodes and five gates
XTIP TI C2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the NMOS
XCLC1 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ MIM loads on lightly loaded phases keep their edges from overshooting VDD by more than 0.1 V
XCLC2 C2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCLC1
XCLTI TI VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCLC1
XHIN HI TI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the input pull-downs XMDI, XMPI
XHIP HI TI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the NMOS
XGQN GP2 TI VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives the 90 um of input PMOS
XGQP GP2 TI VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ twice the NMOS
XF1N F1 TI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as E1
XF1P F1 TI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
XCF10 F1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XCF11 F1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XF2N F2 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as E1
XF2P F2 F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the NMOS
XCF20 F2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XCF21 F2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCE10
XHCN1 HC F2 HCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as HB, for XMBI
XHCN2 HCM TI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as N1
XHCP1 HC F2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parallel PMOS, each as the series NMOS
XHCP2 HC TI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as P1
* clamp phase, two stages after TI: the clamp turns on once the input gates are off
XC5N C5 TI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
XC5P C5 TI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the NMOS
XGCN GC C5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ drives two 1 um clamps
XGCP GC C5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the NMOS
XCLGC GC VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCLC1

* P side, top gate bootstrap: GT at about VIN + 0.7 VDD while tracking
XCBTP0 BTTP BBTP sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 70 fF with XCB1: against the gate load this boosts G by about 0.7 VDD, which keeps the cascode inside VDD + 0.1 V
XCBTP1 BTTP BBTP sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCB0
XCPTP PTP BBTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ so that the TT edge cannot lift P above VDD
XMCTP BTTP GTP VDD WTP sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ charges BT in the hold, from the operating point too; wide, so BT stays near VDD while BB falls
XMTTP GTP PTP BTTP WTP sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, so G rises over about 1 ns and TOP follows the input first
XMWTP WTP GTP BTTP WTP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ well selector, W at the higher of BT and G, minimum size
XMVTP WTP BTTP GTP WTP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMW, when G is above BT
XCWTP WTP BTTP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ W follows BT while G and BT rise together
XCLTP BBTP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ keeps BB near VSS while G charges from BT
XMUTP PTP TT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps XMT off in the hold, minimum size
XMSTP PTP TT BBTP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ turns XMT on at the start of tracking, twice XMU
XMFTP PTP GTP BBTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeps P at BB above VDD - Vt, minimum size
XMITP BBTP GTP VINP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so BB and the boost build up over a few ns
XMBTP BBTP HB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds BB while G charges, yet slow enough that XMC keeps BT near VDD while BB falls
XMKTP GTP VDD KTP VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ low-Vt cascode, eight times XMD so K stays near VDD - Vt while G falls
XMDTP KTP HT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sets the fall of GT and so the sampling instant, about 0.1 ns
XMPTP KTP HT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds K at VDD while tracking, so the cascode sees at most G - VDD
* P side, input gate bootstrap, the same circuit on the TI phases
XCBIP0 BTIP BBIP sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCBTP0
XCBIP1 BTIP BBIP sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCBTP1
XCPIP PIP BBIP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCPTP
XMCIP BTIP GIP VDD WIP sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMCTP
XMTIP GIP PIP BTIP WIP sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMTTP
XMWIP WIP GIP BTIP WIP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMWTP
XMVIP WIP BTIP GIP WIP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMVTP
XCWIP WIP BTIP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCWTP
XCLIP BBIP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCLTP
XMUIP PIP TI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMUTP
XMSIP PIP TI BBIP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMSTP
XMFIP PIP GIP BBIP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMFTP
XMIIP BBIP GIP VINP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMITP
XMBIP BBIP HC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMBTP
XMKIP GIP VDD KIP VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ half of XMKTP: the input gate may release slowly
XMDIP KIP HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of XMDTP: the input gate may release slowly
XMPIP KIP HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPTP
* P side switches
XINP VINP GIP MIDP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ boosted, so half the second cut's 40 um gives about 50 ohm; its charge lands on MID
XIPP VINP GP2 MIDP VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 as=13.05 ad=13.05 ps=90.58 pd=90.58 $ unboosted, carries the top of the range
XKPP MIDP GC VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds MID at VREF in the hold, so the off top gate sees 1.2 V and not the input
XSNP MIDP GTP TOPP VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ boosted; width of the second cut, whose channel charge the held transfer was tuned to
XSPP MIDP GP TOPP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ standard Vt at 0.15 um, for little off current at ff, 125 C, 1.62 V
XDPP TOPP DT TOPP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half-size dummy of XSP. There is no NMOS dummy: a boosted XSN keeps its channel up to 1.5 V, where an unboosted dummy has none

* N side, top gate bootstrap
XCBTN0 BTTN BBTN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCBTP0
XCBTN1 BTTN BBTN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCBTP1
XCPTN PTN BBTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCPTP
XMCTN BTTN GTN VDD WTN sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMCTP
XMTTN GTN PTN BTTN WTN sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMTTP
XMWTN WTN GTN BTTN WTN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMWTP
XMVTN WTN BTTN GTN WTN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMVTP
XCWTN WTN BTTN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCWTP
XCLTN BBTN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCLTP
XMUTN PTN TT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMUTP
XMSTN PTN TT BBTN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMSTP
XMFTN PTN GTN BBTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMFTP
XMITN BBTN GTN VINN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMITP
XMBTN BBTN HB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMBTP
XMKTN GTN VDD KTN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as XMKTP
XMDTN KTN HT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMDTP
XMPTN KTN HT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPTP
* N side, input gate bootstrap
XCBIN0 BTIN BBIN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCBTP0
XCBIN1 BTIN BBIN sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCBTP1
XCPIN PIN BBIN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCPTP
XMCIN BTIN GIN VDD WIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMCTP
XMTIN GIN PIN BTIN WIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMTTP
XMWIN WIN GIN BTIN WIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMWTP
XMVIN WIN BTIN GIN WIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMVTP
XCWIN WIN BTIN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ as XCWTP
XCLIN BBIN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ as XCLTP
XMUIN PIN TI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMUTP
XMSIN PIN TI BBIN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMSTP
XMFIN PIN GIN BBIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMFTP
XMIIN BBIN GIN VINN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMITP
XMBIN BBIN HC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XMBTP
XMKIN GIN VDD KIN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ half of XMKTP: the input gate may release slowly
XMDIN KIN HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half of XMDTP: the input gate may release slowly
XMPIN KIN HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as XMPTP
* N side switches
XINN VINN GIN MIDN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ as the P side
XIPN VINN GP2 MIDN VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 as=13.05 ad=13.05 ps=90.58 pd=90.58 $ as the P side
XKPN MIDN GC VREF VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the P side
XSNN MIDN GTN TOPN VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ as the P side
XSPN MIDN GP TOPN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ as the P side
XDPN TOPN DT TOPN VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as the P side

.ends sampler
