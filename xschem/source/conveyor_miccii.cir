* inverting conveyor, MICCII- with Iz = -2.2 Ix into its terminals (the specified block)
.subckt conveyor_miccii y x z vref en vdd vss
X1 en enb nb gref pb ncas pcas ncas1 pcas1 ncasr pcasr rdy rdyb vdd vss bias
X2 y vref x x a r vref nb gref ncas ncas1 pcas1 pcas qp qn en enb vdd vss buffer
X3 r z ncas pb pcas enb vdd vss copy_miccii
C1 y qn cap_cmim w=2.5u l=2.5u
.ends
