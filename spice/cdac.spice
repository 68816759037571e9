* One side of the Eiscap split capacitor DAC: the drawn array and its drivers
* Benches include this file after the leaf cells cdac_array and cdac_drive.

.subckt cdac TOP VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0 RAIL VREF VDD VSS

Xdrive VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 x9 x8 trimb3 trimb2 trimb1 trimb0 s sb VREF VDD VSS cdac_drive

Xarray TOP ltop b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 x9 x8 TRIM3 TRIM2 TRIM1 TRIM0
+ trimb3 trimb2 trimb1 trimb0 s sb RAIL VDD VSS cdac_array

XCfs TOP VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 4.5 fF, 0.7% of TOP: lowers full scale by about 9 mV, from 1.227 to 1.2725 V over the corners without it, into 1.21 to 1.27 V

.ends cdac
