* the delivered gyrator: conveyor A into N, C from N to VREF, conveyor B back into X
.subckt inductor x vref en vdd vss
X1 en enb nb gref pb ncas pcas ncas1 pcas1 ncasr pcasr rdy rdyb vdd vss bias
X2 xi xa xa aa nb gref ncas pcas1 pcas qpa qna en enb vdd vss follower
X3 aa n ncas pb pcas enb vdd vss copy_minus
C1 xi qpa cap_cmim w=4.7u l=4.7u
X4 n xb xb ab nb gref ncas pcas1 pcas qpb qnb en enb vdd vss follower
X5 ab xi ncasr nb pcasr vdd vss copy_plus
C2 n qpb cap_cmim w=6.5u l=6.5u
X6 xa vref xb vref xi vref x xi vss resistors
X7 n vref vss capacitor
M1 n rdyb vref vss sg13_lv_nmos w=8u l=0.13u ng=1
M2 n rdy vref vdd sg13_lv_pmos w=16u l=0.13u ng=1
.ends
