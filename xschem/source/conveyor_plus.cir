* follower conveyor, copy pushed into z (gyrator conveyor B)
.subckt conveyor_plus y x z vref en vdd vss
X1 en enb nb gref pb ncas pcas ncas1 pcas1 ncasr pcasr rdy rdyb vdd vss bias
X2 y x x a nb gref ncas pcas1 pcas qp qn en enb vdd vss follower
X3 a z ncasr nb pcasr vdd vss copy_plus
C1 y qp cap_cmim w=6.5u l=6.5u
.ends
