* Bottom-plate drivers, Cx switches and sample phases of one Eiscap CDAC side

.subckt cdac_drive VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0
+ B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 X9 X8 TRIMB3 TRIMB2 TRIMB1 TRIMB0 S SB VREF VDD VSS

* local sample phases for the LTOP reset
XIsbp SB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIsbn SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIsp S SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIsn S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Cx phase
* Cx must leave VIN after the top plate is released, so its phase is delayed
* by about 300 ps with long-channel inverters.
XId0p delay1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long L for delay
XId0n delay1 SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XId1p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XId1n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XId2p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XId2n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XId3p xs delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives the Cx switch NMOS and the xsb inverter
XId3n xs delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIxsbp xsb xs VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives 32 um of Cx switch PMOS
XIxsbn xsb xs VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* trim switch gates
XItb3p TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb3n TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb2p TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb2n TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb1p TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb1n TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb0p TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XItb0n TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bottom-plate drivers
* The pull-up gate swings 0 to VDD, so the low-Vt PMOS is off with margin at every
* supply, and the pull-down gate swings 0 to VREF from a predriver on VREF.
* At each decision the dropped plate and the next trial plate move in opposite
* directions and pull on each other through TOP, so equal widths a unit do not give
* equal edges. Sizes come from cdac_step at slow_cold and fast_hot with the extracted
* array: every plate crosses mid-swing 1.6 to 3.4 ns after its edge at slow_cold, and
* the dropped plate leads slightly, which moves TOP inward from the rail it started near.

* bit 9, 28 units
XIb9pp p9 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives 3.6 um of low-Vt gate
XIb9pn p9 D9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb9np n9 D9 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb9nn n9 D9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp9p B9 p9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ 28 units, full width so B9 holds while the rest of the array falls in the restore cycle
XIp9n B9 n9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.81 l=0.15 as=0.2349 ad=0.2349 ps=2.2 pd=2.2 $ narrow, so B9 falls no sooner than B8 rises

* bit 8, 12 units
XIb8pp p8 D8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb8pn p8 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb8np n8 D8 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb8nn n8 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp8p B8 p8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 as=0.522 ad=0.522 ps=4.18 pd=4.18 $ 12 units, wider than its share because it pulls against bit 9
XIp8n B8 n8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 as=0.1914 ad=0.1914 ps=1.9 pd=1.9 $ 12 units, as for the pull-up

* bit 7, 8 units
XIb7pp p7 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb7pn p7 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb7np n7 D7 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb7nn n7 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp7p B7 p7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 as=0.319 ad=0.319 ps=2.78 pd=2.78 $ 8 units, wider than its share because the rise trails the fall at slow_cold
XIp7n B7 n7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 8 units

* bit 6, 4 units
XIb6pp p6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb6pn p6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb6np n6 D6 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb6nn n6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp6p B6 p6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ 4 units, above minimum width for the same reason
XIp6n B6 n6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the fall keeps pace with the low-Vt rise

* bit 5, 2 units
XIb5pp p5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb5pn p5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb5np n5 D5 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb5nn n5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp5p B5 p5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2 units at minimum width
XIp5n B5 n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2 units at minimum width, long so the fall keeps pace with the rise

* bit 4, 32 units on LTOP
XIb4pp p4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives 2 um of low-Vt gate
XIb4pn p4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb4np n4 D4 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb4nn n4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp4p B4 p4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 32 units on LTOP, held back to the pace of bit 3
XIp4n B4 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ 32 units on LTOP, held back to the pace of bit 3

* bit 3, 16 units
XIb3pp p3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb3pn p3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb3np n3 D3 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb3nn n3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp3p B3 p3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 as=0.5075 ad=0.5075 ps=4.08 pd=4.08 $ 16 units
XIp3n B3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 as=0.1972 ad=0.1972 ps=1.94 pd=1.94 $ 16 units

* bit 2, 8 units
XIb2pp p2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb2pn p2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb2np n2 D2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb2nn n2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp2p B2 p2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 as=0.319 ad=0.319 ps=2.78 pd=2.78 $ 8 units, wider than its share because the rise trails the fall at slow_cold
XIp2n B2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 8 units

* bit 1, 4 units
XIb1pp p1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb1pn p1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb1np n1 D1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb1nn n1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp1p B1 p1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ 4 units, above minimum width for the same reason
XIp1n B1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the fall keeps pace with the low-Vt rise

* bit 0, 2 units
XIb0pp p0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb0pn p0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIb0np n0 D0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XIb0nn n0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XIp0p B0 p0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.45 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2 units at minimum width
XIp0n B0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 2 units at minimum width, long so the fall keeps pace with the rise

* Cx plates: on VIN while xs is high, then a three-state driver follows the bit
XSx9n X9 xs VIN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ with the PMOS, 1.7 kohm at mid-rail at slow_cold; its channel charge lands on X9, which the driver sets
XSx9p X9 xsb VIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ carries mid-rail at slow_cold, where the NMOS is near its threshold; 16 um, because at 40 um its leakage at ff, 125 C, 1.62 V bowed the held transfer
XTx9pe xp9 xs VREF VREF sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ enable, wide so the data device sets the edge
XTx9p X9 p9 xp9 VREF sky130_fd_pr__pfet_01v8_lvt w=0.68 l=0.35 as=0.1972 ad=0.1972 ps=1.94 pd=1.94 $ 4 units with the enable in series, so wider than its share to keep up with B9
XTx9n X9 n9 xn9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 4 units with the enable in series, long so X9 does not lead B9
XTx9ne xn9 xsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 as=0.1972 ad=0.1972 ps=1.94 pd=1.94 $ enable
XSx8n X8 xs VIN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as XSx9n
XSx8p X8 xsb VIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as XSx9p
XTx8pe xp8 xs VREF VREF sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ enable, as for X9
XTx8p X8 p8 xp8 VREF sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 4 units with the enable in series, wider than its share because X8 rose last at slow_cold
XTx8n X8 n8 xn8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 4 units, made longer rather than narrower than 0.42 um, edges matched to B8
XTx8ne xn8 xsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 as=0.1972 ad=0.1972 ps=1.94 pd=1.94 $ enable, as for X9

.ends cdac_drive
