* follower conveyor, copy pulled from z (gyrator conveyor A)
.subckt conveyor_minus y x z vref en vdd vss
X1 en enb nb gref pb ncas pcas ncas1 pcas1 ncasr pcasr rdy rdyb vdd vss bias
X2 y x x a nb gref ncas pcas1 pcas qp qn en enb vdd vss follower
X3 a z ncas pb pcas enb vdd vss copy_minus
C1 y qp cap_cmim w=4.7u l=4.7u
.ends
