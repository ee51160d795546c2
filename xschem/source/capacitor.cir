* the 2 pF array: 16 units of 9.08 um inside a ring of 20 dummies 2.04 um deep
.subckt capacitor top bottom b
C0_0 b b cap_cmim w=2.04u l=2.04u
C0_1 b b cap_cmim w=9.08u l=2.04u
C0_2 b b cap_cmim w=9.08u l=2.04u
C0_3 b b cap_cmim w=9.08u l=2.04u
C0_4 b b cap_cmim w=9.08u l=2.04u
C0_5 b b cap_cmim w=2.04u l=2.04u
C1_0 b b cap_cmim w=2.04u l=9.08u
C1_1 top bottom cap_cmim w=9.08u l=9.08u
C1_2 top bottom cap_cmim w=9.08u l=9.08u
C1_3 top bottom cap_cmim w=9.08u l=9.08u
C1_4 top bottom cap_cmim w=9.08u l=9.08u
C1_5 b b cap_cmim w=2.04u l=9.08u
C2_0 b b cap_cmim w=2.04u l=9.08u
C2_1 top bottom cap_cmim w=9.08u l=9.08u
C2_2 top bottom cap_cmim w=9.08u l=9.08u
C2_3 top bottom cap_cmim w=9.08u l=9.08u
C2_4 top bottom cap_cmim w=9.08u l=9.08u
C2_5 b b cap_cmim w=2.04u l=9.08u
C3_0 b b cap_cmim w=2.04u l=9.08u
C3_1 top bottom cap_cmim w=9.08u l=9.08u
C3_2 top bottom cap_cmim w=9.08u l=9.08u
C3_3 top bottom cap_cmim w=9.08u l=9.08u
C3_4 top bottom cap_cmim w=9.08u l=9.08u
C3_5 b b cap_cmim w=2.04u l=9.08u
C4_0 b b cap_cmim w=2.04u l=9.08u
C4_1 top bottom cap_cmim w=9.08u l=9.08u
C4_2 top bottom cap_cmim w=9.08u l=9.08u
C4_3 top bottom cap_cmim w=9.08u l=9.08u
C4_4 top bottom cap_cmim w=9.08u l=9.08u
C4_5 b b cap_cmim w=2.04u l=9.08u
C5_0 b b cap_cmim w=2.04u l=2.04u
C5_1 b b cap_cmim w=9.08u l=2.04u
C5_2 b b cap_cmim w=9.08u l=2.04u
C5_3 b b cap_cmim w=9.08u l=2.04u
C5_4 b b cap_cmim w=9.08u l=2.04u
C5_5 b b cap_cmim w=2.04u l=2.04u
.ends
