*-------------------------------------------------------------------------------
* core.spice   filter channels and comparator, the drawn core
*-------------------------------------------------------------------------------
.subckt core INP INN BTS BB VP VN P1 P1B P1D P1DB P2 P2B P2D P2DB P3 P3B ST STB
+ Y YB DH DL BS VDD VSS

*-------------------------------------------------------------------------------
* Filter channels
*-------------------------------------------------------------------------------
* chanN takes the complementary DAC level, so its enables are swapped
xchp  INP INN BTS BB VP P1 P1B P2 P2B P2D P2DB DH DHB DL DLB ST STB VDD VSS channel
xchn  INN INN BTS BB VN P1 P1B P2 P2B P2D P2DB DL DLB DH DHB ST STB VDD VSS channel

*-------------------------------------------------------------------------------
* Comparator
*-------------------------------------------------------------------------------
xcmp  VP VN P1D P1DB P3 P3B STB Y YB DH DHB DL DLB BS VDD VSS comparator
.ends core
