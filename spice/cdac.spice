* One side of the Eiscap split capacitor DAC: the drawn array and its drivers
* Benches include this file after the leaf cells cdac_array and cdac_drive.

.subckt cdac TOP VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0 RAIL VREF VDD VSS

Xdrive VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 x9 x8 trimb3 trimb2 trimb1 trimb0 s sb VREF VDD VSS cdac_drive

Xarray TOP ltop b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 x9 x8 TRIM3 TRIM2 TRIM1 TRIM0
+ trimb3 trimb2 trimb1 trimb0 s sb RAIL VDD VSS cdac_array

.ends cdac
