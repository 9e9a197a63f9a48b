.subckt similarity VDD VSS INP INN IB IX IOUT
.ends
