* One side of the Eiscap split capacitor DAC: the drawn array and its drivers
* Benches include this file after the leaf cells cdac_array and cdac_drive.

.subckt cdac TOP VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0 RAIL VREF VDD VSS

Xdrive VIN D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE TRIM3 TRIM2 TRIM1 TRIM0
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 x9 x8 trimb3 trimb2 trimb1 trimb0 s sb VREF VDD VSS cdac_drive

Xarray TOP ltop b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 x9 x8 TRIM3 TRIM2 TRIM1 TRIM0
+ trimb3 trimb2 trimb1 trimb0 s sb RAIL VDD VSS cdac_array

* estimated wire loads of the array, removed once its extraction is simulated
Cwtop TOP VSS 10f
Cwltop ltop VSS 6f
Cwcouple TOP ltop 0.5f
Cwb9 b9 VSS 2f
Ccb9 b9 TOP 0.1f
Cwb8 b8 VSS 2f
Ccb8 b8 TOP 0.1f
Cwb7 b7 VSS 2f
Ccb7 b7 TOP 0.1f
Cwb6 b6 VSS 2f
Ccb6 b6 TOP 0.1f
Cwb5 b5 VSS 2f
Ccb5 b5 TOP 0.1f
Cwb4 b4 VSS 2f
Ccb4 b4 TOP 0.1f
Cwb3 b3 VSS 2f
Ccb3 b3 TOP 0.1f
Cwb2 b2 VSS 2f
Ccb2 b2 TOP 0.1f
Cwb1 b1 VSS 2f
Ccb1 b1 TOP 0.1f
Cwb0 b0 VSS 2f
Ccb0 b0 TOP 0.1f
Cwx9 x9 VSS 2f
Ccx9 x9 TOP 0.1f
Cwx8 x8 VSS 2f
Ccx8 x8 TOP 0.1f

.ends cdac
