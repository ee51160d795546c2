Stability
=========

The specified core
------------------

The inductor is one MICCII- conveyor with R1, R2 and C, whose extended terminal model is in analysis/derive.py (doc/analysis.rst).
analysis/stability.py writes that model and each bench termination as one linear system (A + sB) v = 0, whose generalised eigenvalues are the natural frequencies of the whole circuit, hidden modes included.
Its impedance at the pin equals the derivation's within 1e-9 (tests/test_stability.py).

The terminations are those of the benches: X open, 10 pF and 1 nF to the reference, the resonator's 40 kOhm in parallel with 12.5 pF, and the ladder's two branches of 16 kOhm in series with 6.25 pF.

The loop-gain argument
----------------------

Break the copy at Z and inject a current there with X open.
With an ideal conveyor the returned current is 2 alpha times the injected one at DC and 2 alpha (1 + beta)/(3 + beta) above G/C.
tests/test_stability.py shows both limits symbolically and at beta = 1 and 0.967 numerically, and shows the ideal block's only natural frequency, -2G (2 alpha - 1)/(C (2 alpha + 2 alpha beta - beta - 3)), in the left half plane.
The loop gain stays above 1 along the positive real axis, so any lag that takes it towards 0 makes it cross 1 at some real s > 0.

The block at its budget
-----------------------

With every budget of the plan at once (alpha = 1.1, beta = 1, lags of 100 MHz in the copy and 50 MHz in the buffer, 45 MHz at ss_hot_rcmax, Cx, Cy, Cz, Gz, Rx and the pin resistor), every termination at every corner has one real root in the right half plane.
The table gives the largest root as a growth rate, e-folds per microsecond, and the frequency of that root.
``python3 analysis/stability.py budget`` prints it.

=============  ===========  ===================  ===================  ================
corner         termination  largest root (1/us)  its frequency (MHz)  roots in the RHP
=============  ===========  ===================  ===================  ================
tt             open         +102.86              0.00                 1
tt             10pF         +1650.23             0.00                 1
tt             1nF          +1889.70             0.00                 1
tt             resonator    +1695.10             0.00                 1
tt             ladder       +310.91              0.00                 1
ss_hot_rcmax   open         +94.79               0.00                 1
ss_hot_rcmax   10pF         +1566.64             0.00                 1
ss_hot_rcmax   1nF          +1787.62             0.00                 1
ss_hot_rcmax   resonator    +1608.11             0.00                 1
ss_hot_rcmax   ladder       +309.87              0.00                 1
ss_cold_rcmin  open         +109.28              0.00                 1
ss_cold_rcmin  10pF         +1658.97             0.00                 1
ss_cold_rcmin  1nF          +1917.46             0.00                 1
ss_cold_rcmin  resonator    +1707.18             0.00                 1
ss_cold_rcmin  ladder       +298.31              0.00                 1
=============  ===========  ===================  ===================  ================

With X open a kick grows by e every 10 ns.
A capacitance at X makes it much faster: above about 160 MHz the load holds the pin near the reference through the 100 Ohm pin resistor, the buffer's output current flows into it, and the copy returns that current to Z, where R1 and C turn it into a large positive feedback through Y and the buffer.

Single lags
-----------

The sweep takes alpha from 0.9 to 1.3 and one lag at a time, from 5 MHz to 1 GHz, in the copy, in the buffer, or as a capacitance at Z or at Y with the pole set against R1 or R2.
The resistive budgets (Rx, Gz and the pin resistor) stay, and every other lag is absent.
For X open at tt, with the lag in the copy, ``python3 analysis/stability.py sweep --lag copy`` prints the largest real part in 1/us.

=====  ======  ======  ======  =======  =======  =======  =======  ========
alpha  5 MHz   10 MHz  20 MHz  50 MHz   100 MHz  200 MHz  500 MHz  1000 MHz
=====  ======  ======  ======  =======  =======  =======  =======  ========
0.90   +10.53  +15.85  +22.78  +34.32   +44.26   +54.19   +65.30   +71.19
1.00   +13.45  +20.83  +31.32  +51.90   +74.45   +105.07  +161.49  +218.57
1.10   +16.40  +26.01  +40.65  +73.09   +115.19  +185.46  +366.06  +641.77
1.20   +19.37  +31.35  +50.60  +97.08   +163.77  +286.42  +636.23  +1208.45
1.30   +22.35  +36.82  +61.04  +123.03  +217.16  +397.63  +928.10  +1806.87
=====  ======  ======  ======  =======  =======  =======  =======  ========

``python3 analysis/stability.py summary`` counts the unstable points of each sweep, 40 per row, over all terminations and the three corners.

=============  ===========  ======  ===============  ===================  ===============
corner         termination  lag     unstable points  largest root (1/us)  smallest (1/us)
=============  ===========  ======  ===============  ===================  ===============
tt             open         copy    40 of 40         +1806.87             +10.53
tt             open         buffer  40 of 40         +15561.76            +40.42
tt             open         z       40 of 40         +7130.37             +14.63
tt             open         y       40 of 40         +3660.66             +30.29
tt             10pF         copy    40 of 40         +582762.14           +1259.97
tt             10pF         buffer  40 of 40         +1636149.41          +3577.21
tt             10pF         z       40 of 40         +2172179.26          +6762.02
tt             10pF         y       40 of 40         +1085799.00          +3081.54
tt             1nF          copy    40 of 40         +583479.27           +1988.64
tt             1nF          buffer  40 of 40         +1636378.04          +4023.05
tt             1nF          z       40 of 40         +2172837.66          +7428.86
tt             1nF          y       40 of 40         +1086457.36          +3739.65
tt             resonator    copy    40 of 40         +582907.02           +1408.79
tt             resonator    buffer  40 of 40         +1636195.60          +3667.43
tt             resonator    z       40 of 40         +2172312.27          +6896.99
tt             resonator    y       40 of 40         +1085932.00          +3214.74
tt             ladder       copy    40 of 40         +11582.28            +20.27
tt             ladder       buffer  40 of 40         +97979.74            +124.86
tt             ladder       z       40 of 40         +46893.02            +72.68
tt             ladder       y       40 of 40         +23510.44            +79.50
ss_hot_rcmax   open         copy    40 of 40         +1783.93             +9.60
ss_hot_rcmax   open         buffer  40 of 40         +15207.72            +33.58
ss_hot_rcmax   open         z       40 of 40         +7086.90             +13.52
ss_hot_rcmax   open         y       40 of 40         +3621.08             +25.62
ss_hot_rcmax   10pF         copy    40 of 40         +599653.86           +1382.42
ss_hot_rcmax   10pF         buffer  40 of 40         +1774743.76          +3837.78
ss_hot_rcmax   10pF         z       40 of 40         +2254316.23          +7106.71
ss_hot_rcmax   10pF         y       40 of 40         +1126885.58          +3272.43
ss_hot_rcmax   1nF          copy    40 of 40         +600312.98           +2050.20
ss_hot_rcmax   1nF          buffer  40 of 40         +1774968.31          +4261.92
ss_hot_rcmax   1nF          z       40 of 40         +2254925.46          +7722.60
ss_hot_rcmax   1nF          y       40 of 40         +1127494.78          +3882.14
ss_hot_rcmax   resonator    copy    40 of 40         +599787.02           +1518.51
ss_hot_rcmax   resonator    buffer  40 of 40         +1774789.13          +3923.61
ss_hot_rcmax   resonator    z       40 of 40         +2254439.31          +7231.34
ss_hot_rcmax   resonator    y       40 of 40         +1127008.65          +3395.85
ss_hot_rcmax   ladder       copy    40 of 40         +12729.41            +22.34
ss_hot_rcmax   ladder       buffer  40 of 40         +106326.00           +129.11
ss_hot_rcmax   ladder       z       40 of 40         +51645.48            +94.33
ss_hot_rcmax   ladder       y       40 of 40         +25873.23            +81.84
ss_cold_rcmin  open         copy    40 of 40         +1830.77             +11.51
ss_cold_rcmin  open         buffer  40 of 40         +15896.45            +49.01
ss_cold_rcmin  open         z       40 of 40         +7169.02             +15.75
ss_cold_rcmin  open         y       40 of 40         +3702.87             +36.08
ss_cold_rcmin  10pF         copy    40 of 40         +564840.27           +1128.92
ss_cold_rcmin  10pF         buffer  40 of 40         +1503898.71          +3317.16
ss_cold_rcmin  10pF         z       40 of 40         +2087332.15          +6402.86
ss_cold_rcmin  10pF         y       40 of 40         +1043358.10          +2884.55
ss_cold_rcmin  1nF          copy    40 of 40         +565618.19           +1922.68
ss_cold_rcmin  1nF          buffer  40 of 40         +1504131.02          +3783.81
ss_cold_rcmin  1nF          z       40 of 40         +2088041.36          +7122.98
ss_cold_rcmin  1nF          y       40 of 40         +1044067.26          +3592.17
ss_cold_rcmin  resonator    copy    40 of 40         +564997.43           +1291.60
ss_cold_rcmin  resonator    buffer  40 of 40         +1503945.64          +3411.57
ss_cold_rcmin  resonator    z       40 of 40         +2087475.42          +6548.66
ss_cold_rcmin  resonator    y       40 of 40         +1043501.37          +3027.73
ss_cold_rcmin  ladder       copy    40 of 40         +10557.95            +19.06
ss_cold_rcmin  ladder       buffer  40 of 40         +90338.87            +123.97
ss_cold_rcmin  ladder       z       40 of 40         +42659.54            +54.19
ss_cold_rcmin  ladder       y       40 of 40         +21411.17            +79.47
=============  ===========  ======  ===============  ===================  ===============

Not one of the 2,400 points is stable.
With a single lag the other paths are ideal, so the growth rates with a capacitance at X rise far above any device's bandwidth; their sign is what counts.
The study confirms design review finding 1: the specified block with L > 0 has a real right-half-plane root at every bench termination, and the AC rows cannot show it.

Second simulation
-----------------

tests/cases/stability_kick.spice is a behavioural ngspice deck of the same model, kicked with 1 uA for 10 ns at the pin.
Its growth rate between 15 and 25 time constants of the computed root agrees with the root.

==============  ===========  ===============================  ==================  ================
corner          termination  lags                             root (1/us)         kicked (1/us)
==============  ===========  ===============================  ==================  ================
tt              open         budget                           102.9               102.9
tt              open         copy at 20 MHz only, alpha 1.3   61.04               61.04
ss_hot_rcmax    ladder       budget                           309.9               309.9
tt              10pF         budget                           1650                1650
==============  ===========  ===============================  ==================  ================

``python3 -m pytest -s tests/test_stability.py -k kick`` prints both rates for each case, and the test holds them within 10%.

Stable cores
------------

The specified core, one MICCII- conveyor with alpha = 1.1, has a real root in the right half-plane whenever X is driven from a current source.
We compare three cores that are stable in principle, each with G in rppd (1/G = 20 kOhm), C in cap_cmim (2 pF) and L = C/G^2 = 0.8 mH.
``analysis/cores.py`` builds each core as matrices A and B of (A + sB) v = 0 in the form of analysis/stability.py.
It finds the natural frequencies for every bench termination of ``stability.TERMINATIONS`` and the impedance at the pin with X open, at the corners tt, ss_hot_rcmax and ss_cold_rcmin, with G, C and the pin resistor from ``derive.passives``.

The cores
~~~~~~~~~

=================  ==========================================================================================
core               circuit
=================  ==========================================================================================
gyrator            Gm1 from X into N, C from N to the reference, and -Gm2 from N back out of X
gic                Antoniou converter, Z1 X to n2, Z2 n2 to n3, Z3 n3 to n4, Z4 = C n4 to n5, Z5 n5 to the reference
miccii_inverted    the extended MICCII- model of analysis/stability.py with alpha = -1.1
=================  ==========================================================================================

Each transconductor of the gyrator is an amplifier that forces its input voltage across an rppd of 1/G, and a copy of the amplifier's output current leaves at the output.
The second copy is mirrored once more to turn its sign round.
In the converter, A1 drives n2 and A2 drives n4, Z1, Z2, Z3 and Z5 are 1/G, and Zin = Z1 Z3 Z5/(Z2 Z4) = s C/G^2.

We did not check the literature's drawing of the converter in this run, so we chose its op-amp inputs by the numerical check below.
``python3 analysis/cores.py inputs`` gives A1 and A2 every pair of X, n3 and n5 in either polarity, at tt with no deliberate loss:

=========  =========  =======  =======  ===================  ===================  ====
A1 (+, -)  A2 (+, -)  Lp (mH)  QL       root, X open (1/us)  largest root (1/us)  at
=========  =========  =======  =======  ===================  ===================  ====
x, n3      n3, n5     0.782    -16.1    +41.00               +41.00               open
x, n3      n5, n3     0.630    18.5     +124.02              +124.02              open
n3, x      n3, n5     0.966    20.2     +47.06               +107.31              1nF
n3, x      n5, n3     0.809    7.1      +63.82               +97.62               1nF
x, n3      x, n5      0.891    -15.7    +17.90               +17.90               open
x, n3      n5, x      0.736    25.7     +162.60              +162.60              open
n3, x      x, n5      0.871    17.4     +43.18               +86.93               1nF
n3, x      n5, x      0.714    6.2      +94.98               +147.31              1nF
n3, n5     x, n3      0.784    16.5     +71.12               +99.30               1nF
n3, n5     n3, x      0.615    15.2     +121.37              +121.37              open
n5, n3     x, n3      0.988    24.7     +2.22                +2.22                open
n5, n3     n3, x      0.815    24.9     +64.75               +106.40              1nF
n3, n5     x, n5      0.874    8.4      +68.92               +84.22               1nF
n3, n5     n5, x      0.707    8.1      +171.63              +171.63              open
n5, n3     x, n5      0.901    -1134.0  +2.38                +2.38                open
n5, n3     n5, x      0.726    632.1    +92.24               +134.60              1nF
x, n5      x, n3      0.709    8.5      +93.74               +93.74               open
x, n5      n3, x      0.694    281.1    +127.48              +127.48              open
n5, x      x, n3      0.914    11.8     -5.70                +10.92               1nF
n5, x      n3, x      0.897    -135.7   +63.36               +147.36              1nF
x, n5      n3, n5     0.698    -19.7    +56.49               +56.49               open
x, n5      n5, n3     0.717    15.7     +167.28              +167.28              open
n5, x      n3, n5     0.883    17.1     +40.94               +89.74               1nF
n5, x      n5, n3     0.893    6.6      +34.13               +75.68               1nF
=========  =========  =======  =======  ===================  ===================  ====

A1 (+ n5, - n3) with A2 (+ X, - n3), both inverting inputs at n3, has the least largest root, +2.22/us with X open.
We use it.

The gyrator and the converter each need a deliberate loss, a parallel rppd from X to the reference, given as a fraction of G so that it tracks the other resistors.
The script puts it in the middle of the window between the least loss that keeps every termination stable at the three corners and the greatest that keeps the ql and phase rows, so that both edges have the same margin.
``python3 analysis/cores.py loss`` prints the window:

=======  ================  ===================  ==========  ==========================
core     stable above (G)  rows hold below (G)  chosen (G)  loss resistor at tt (kOhm)
=======  ================  ===================  ==========  ==========================
gyrator  0.0713            0.2085               0.1399      143
gic      0.0363            0.1570               0.0967      207
=======  ================  ===================  ==========  ==========================

The inverted conveyor has no deliberate loss.

Models
~~~~~~

Every amplifier and transconductor of the gyrator and the converter has the same model.
The inverted conveyor keeps the budget of analysis/stability.py, a copy pole at 100 MHz, a buffer pole at 50 MHz (45 MHz at ss hot), Rx = 50 Ohm and Gz = 3 uS.

===========================================  =====================================================
quantity                                     value
===========================================  =====================================================
amplifier DC gain                            60 dB
amplifier gain-bandwidth, dominant pole      50 MHz, 45 MHz at ss hot
amplifier second pole                        150 MHz
amplifier output resistance                  5 kOhm
amplifier input capacitance                  0.1 pF at each input
capacitance at X                             0.2 pF
capacitance at each inner node               0.1 pF
series pin resistor                          100 Ohm of rppd at tt
current copy of a transconductor             one pole at 100 MHz
copy output conductance                      3 uS into X, 0.1 uS into N
===========================================  =====================================================

The copy into N is cascoded, because a conductance at N appears in series with L as Gn/G^2, 400 Ohm per uS, and the budget's 3 uS alone would hold QL below 5.

The supply estimate takes gm/Id = 15 S/A in every device and a 0.5 pF compensation capacitor.
An input pair then needs 157 uS per side for 50 MHz.
The output device needs 200 uS for its 5 kOhm, which with about 0.2 pF of node and next input also puts the second pole near 150 MHz.
The port current is the largest for which no node swings more than 0.3 V from 100 kHz to 5 MHz.
Each output device is class A and carries the larger of what its gm needs and its peak current at that port current.
Each copy mirrors the whole current of its output device, and the core has 10 uA of bias.

Results
~~~~~~~

``python3 analysis/cores.py figures`` gives the largest root over every termination, the figures at the pin with X open at 1 MHz, the phase range from 100 kHz to 5 MHz and the supply estimate:

===============  =============  ===================  ===  =======  ==========  ==========  =====  =========  ===============  ===============  ===========
core             corner         largest root (1/us)  at   Lp (mH)  Lp/nominal  Lp/(C/G^2)  QL     Rp (kOhm)  phase min (deg)  phase max (deg)  supply (uA)
===============  =============  ===================  ===  =======  ==========  ==========  =====  =========  ===============  ===============  ===========
gyrator          tt             -0.083               1nF  0.889    1.11        1.112       16.33  91.6       75.6             86.6             122
gyrator          ss_hot_rcmax   -0.071               1nF  1.221    1.53        1.105       13.47  103.9      68.2             86.2             119
gyrator          ss_cold_rcmin  -0.097               1nF  0.644    0.80        1.121       21.08  85.5       73.1             87.4             131
gic              tt             -0.083               1nF  0.986    1.23        1.232       14.17  88.2       74.5             86.1             84
gic              ss_hot_rcmax   -0.068               1nF  1.336    1.67        1.209       13.26  111.9      69.4             86.2             80
gic              ss_cold_rcmin  -0.099               1nF  0.742    0.93        1.293       14.76  69.2       73.0             86.1             88
miccii_inverted  tt             +599.335             1nF  0.241    0.30        0.301       2.27   4.1        22.8             72.4             74
miccii_inverted  ss_hot_rcmax   +567.370             1nF  0.315    0.39        0.285       1.97   4.9        17.3             72.6             74
miccii_inverted  ss_cold_rcmin  +598.257             1nF  0.180    0.22        0.313       2.56   3.3        28.5             72.1             74
===============  =============  ===================  ===  =======  ==========  ==========  =====  =========  ===============  ===============  ===========

The gyrator and the converter are stable at every termination and corner.
Their slowest root is always the 1 nF tank, damped mostly by the series loss.
``python3 analysis/cores.py roots`` prints the roots of every core at every termination.
Lp lies above C/G^2 in both, in the gyrator by the 0.2 pF of amplifier input and inner node at N, and in the converter by the finite gain-bandwidth of its op-amps.

The inverted conveyor is unstable with 10 pF, 1 nF and the resonator at the pin.
``python3 analysis/cores.py roots --core miccii_inverted`` prints its roots:

===============  =============  ===========  ===================  ===================  ================
core             corner         termination  largest root (1/us)  its frequency (MHz)  roots in the RHP
===============  =============  ===========  ===================  ===================  ================
miccii_inverted  tt             open         -18.874              0.0                  0
miccii_inverted  tt             10pF         +387.159             348.8                2
miccii_inverted  tt             1nF          +599.335             340.7                2
miccii_inverted  tt             resonator    +428.633             347.7                2
miccii_inverted  tt             ladder       -8.665               1.0                  0
miccii_inverted  ss_hot_rcmax   open         -15.360              0.0                  0
miccii_inverted  ss_hot_rcmax   10pF         +370.721             328.6                2
miccii_inverted  ss_hot_rcmax   1nF          +567.370             321.1                2
miccii_inverted  ss_hot_rcmax   resonator    +409.189             327.5                2
miccii_inverted  ss_hot_rcmax   ladder       -7.275               0.9                  0
miccii_inverted  ss_cold_rcmin  open         -23.330              0.0                  0
miccii_inverted  ss_cold_rcmin  10pF         +370.096             357.2                2
miccii_inverted  ss_cold_rcmin  1nF          +598.257             348.4                2
miccii_inverted  ss_cold_rcmin  resonator    +414.616             356.0                2
miccii_inverted  ss_cold_rcmin  ladder       -10.000              0.0                  0
===============  =============  ===========  ===================  ===================  ================

Its roots in the right half-plane lie near 350 MHz, far above the band.

``python3 analysis/cores.py supply`` gives the parts of the supply estimate at tt:

===============  ======================  ================  ===================  ===========  =========  ==========
core             port current (uA peak)  input pairs (uA)  output devices (uA)  copies (uA)  bias (uA)  total (uA)
===============  ======================  ================  ===================  ===========  =========  ==========
gyrator          8.3                     41.9              28.4                 41.7         10.0       122.1
gic              5.8                     41.9              31.7                 0.0          10.0       83.6
miccii_inverted  22.3                    20.9              13.3                 29.3         10.0       73.6
===============  ======================  ================  ===================  ===========  =========  ==========

Rows
~~~~

``python3 analysis/cores.py rows`` judges each row at the three corners and reports the least margin.
A value at a limit meets its row, except for rp, which asks for a positive Rp, and stability, which asks for every root strictly in the left half-plane.

===============  ==========  ============  ===========  =============  =======  =====
core             row         limit         worst value  at             margin   holds
===============  ==========  ============  ===========  =============  =======  =====
gyrator          ql          >= 5          13.5         ss_hot_rcmax   +8.47    yes
gyrator          rp          > 0 kOhm      85.5         ss_cold_rcmin  +85.5    yes
gyrator          phase       >= 60 deg     68.2         ss_hot_rcmax   +8.24    yes
gyrator          passive     <= 90 deg     87.4         ss_cold_rcmin  +2.62    yes
gyrator          idd_on      <= 200 uA     131          ss_cold_rcmin  +69.2    yes
gyrator          lp_nominal  0.75 to 1.25  1.53         ss_hot_rcmax   -0.277   no
gyrator          stable      < 0 1/us      -0.0706      ss_hot_rcmax   +0.0706  yes
gic              ql          >= 5          13.3         ss_hot_rcmax   +8.26    yes
gic              rp          > 0 kOhm      69.2         ss_cold_rcmin  +69.2    yes
gic              phase       >= 60 deg     69.4         ss_hot_rcmax   +9.36    yes
gic              passive     <= 90 deg     86.2         ss_hot_rcmax   +3.85    yes
gic              idd_on      <= 200 uA     87.6         ss_cold_rcmin  +112     yes
gic              lp_nominal  0.75 to 1.25  1.67         ss_hot_rcmax   -0.42    no
gic              stable      < 0 1/us      -0.0685      ss_hot_rcmax   +0.0685  yes
miccii_inverted  ql          >= 5          1.97         ss_hot_rcmax   -3.03    no
miccii_inverted  rp          > 0 kOhm      3.33         ss_cold_rcmin  +3.33    yes
miccii_inverted  phase       >= 60 deg     17.3         ss_hot_rcmax   -42.7    no
miccii_inverted  passive     <= 90 deg     72.6         ss_hot_rcmax   +17.4    yes
miccii_inverted  idd_on      <= 200 uA     73.6         tt             +126     yes
miccii_inverted  lp_nominal  0.75 to 1.25  0.225        ss_cold_rcmin  -0.525   no
miccii_inverted  stable      < 0 1/us      599          tt             -599     no
===============  ==========  ============  ===========  =============  =======  =====

The gyrator and the converter both meet ql, rp, phase, passive, idd_on and stability at every termination, and both miss the stretch row lp_nominal at ss_hot_rcmax.
At that corner C/G^2 itself is 1.38 times nominal, so no core with L = C/G^2 meets lp_nominal there.
The converter has the larger margins in phase, passive and idd_on, and the gyrator the larger margin in stability with X open.
The inverted conveyor misses ql, phase and stability, so it is no candidate.

tests/test_cores.py compares the impedance of the converter and of the gyrator at 1 MHz and 5 MHz with behavioural ngspice decks (tests/cases/cores_gic_ac.spice and cores_gyrator_ac.spice) within 0.1%, and the node voltages and amplifier currents that the supply estimate uses in the same way.
The growth of the converter kicked with X open and no loss (tests/cases/cores_gic_kick.spice) agrees with its computed root within 5%.

Open cases
~~~~~~~~~~

* The converter's Lp is 1.21 to 1.29 times C/G^2, set mostly by the op-amps' gain-bandwidth, so Lp tracks the amplifiers over corners. The lp_model row has no model for either candidate yet.
* The gyrator assumes a cascoded copy into N of 0.1 uS. We have not shown that such a copy fits the 1.2 V supply with the swing at N.
* The stability margin with the 1 nF termination is 0.07/us at ss_hot_rcmax. We judged only the signs of the roots, not the ring rows' residuals.
* The loss window and every figure here cover three corners of thirteen.
* We have not traced the cause of the inverted conveyor's roots near 350 MHz in the budget's lags and the pin's capacitance.
* The converter's input assignment was chosen numerically and is not checked against the literature's drawing.

Which core
----------

The specified MICCII- core cannot be made stable at any bench termination within its own model, so its ring rows stay open until the transistor-level ringdown bench confirms or refutes the root.
In this model the gyrator and the generalised impedance converter each meet every binding row that the model can judge (ql, rp, phase, passive, idd_on and stability at every termination) at the three corners studied, with at least 2.6 degrees of margin on the passive row.
Neither meets the stretch row lp_nominal at ss_hot_rcmax, where C/G^2 alone is 1.38 times nominal.
The gyrator's Lp depends less on its amplifiers (1.11 to 1.12 times C/G^2 against 1.21 to 1.29), so we prefer it as the core to build beside the specified block.

At transistor level
-------------------

The specified block is built on the schematic from the conveyor of doc/conveyor.rst (miccii_inductor, with miccii_resistors and capacitor), and the zin, enable and ringdown benches of signoff/miccii_inductor.toml run at all 13 corners.
The figures here are those of ``signoff run signoff/miccii_inductor.toml``, except where another run is named.

The operating point
~~~~~~~~~~~~~~~~~~~

With X open, the copy's loop gain at DC is 2 alpha = 2.2, so Z sees a conductance of G (1 - 2 alpha), about -60 uS.
The equilibrium sits 2 mV above VREF, but ngspice's operating point lands on a latched twin with Z at 0.13 V.
The zin bench therefore holds Z at VREF through a 1 GH inductor for the operating point, and its AC figures are linearised about the equilibrium.
They meet lp_model, rp, ql, phase, passive, mc_rp and mc_ql at every corner (``signoff sim signoff/miccii_inductor.toml zin --schematic``, worst ql 9.57 at ss_cold_rcmax, worst phase 62.5 deg at ff_cold_rcmin), which proves nothing about stability.

The pole
~~~~~~~~

The ringdown bench starts each case from that equilibrium, with Z held by a bench conductance that falls to zero as the 1 uA, 10 ns kick enters X.
In every case at every corner the block leaves the equilibrium and latches with Z near a rail: the residual with X open is 418 to 545 mV, with 10 pF 496 to 544 mV, and every case ends 517 to 545 mV from the operating point, while the 1 nF case grows 1.5 to 4.1 times in 200 us before it saturates (``signoff sim signoff/miccii_inductor.toml ringdown --schematic``).
The enable bench finds the same at all 13 corners: after EN rises the bias settles in 0.053 to 0.058 us, but no case returns to the operating point (the worst ends 545 mV off at ff_cold_rcmax), so settle reads the whole window.
The enable deck runs with a charge tolerance 100 times below ngspice's default, without which its transient stopped with "timestep too small" at ff_cold_rcmax and ff_cold_rcmin.

tests/test_miccii_growth.py kicks the block at tt with 1 nA, so that it stays linear for a few e-folds, and compares the growth of Z with the root of analysis/stability.py built from the conveyor's measured alpha, beta, Rx, Gz, Cy and Cz and its two bandwidths taken as single poles.
``python3 -m pytest -s tests/test_miccii_growth.py`` gives 58.2 per us at transistor level against 79.0 per us in the model, within the test's factor of 2.
The model counts the capacitance at X once in its budget and again in the measured rise of alpha, and its single poles stand in for a beta that falls faster than one pole, which we take to be most of the difference.

So the right-half-plane pole is real at transistor level, and a DC solver, an AC bench and a kicked transient all show it.

Three attempts
~~~~~~~~~~~~~~

Each attempt keeps the block as specified, one MICCII- with y1 = G, y2 = 2G and y3 = C and alpha above the Rp boundary, and changes only the conveyor.
Each is a patch in analysis/attempts/, and ``make attempts`` applies it to a copy of the tree and runs the ringdown bench at every corner on the schematic.
The table gives the block as built first, from the same bench, all with the 95.8 Ohm pin resistor drawn before (doc/conveyor.rst).

.. list-table::
   :header-rows: 1
   :widths: 10 25 25 20 20

   * - attempt
     - change
     - why it should help
     - ringdown at tt
     - worst ringdown (corner)
   * - as built
     - alpha 1.1, 5:11 Z mirror
     - the specified design
     - open 534 mV, 10 pF 534 mV, 1 nF growth 3.50, shift 534 mV
     - open 545 mV (ss_cold_rcmax), 1 nF growth 4.04 (ss_hot_rcmax)
   * - alpha_105
     - alpha 1.05 from a 10:21 Z mirror with its PMOS source scaled to 2.1 Ib
     - a copy loop gain of 2.1 instead of 2.2 leaves less gain for the lags to turn into a real root
     - open 531 mV, 10 pF 531 mV, 1 nF growth 3.60, shift 531 mV
     - open 541 mV (ff_cold_rcmax), 1 nF growth 4.18 (ss_hot_rcmax)
   * - no_cancel
     - no cancelling capacitor, so the Miller and X-node currents reach Z with a lead
     - a lead in the copy offsets part of the lag that makes the root
     - open 534 mV, 10 pF 534 mV, 1 nF growth 3.50, shift 534 mV
     - open 545 mV (ss_cold_rcmax), 1 nF growth 4.04 (ss_hot_rcmax)
   * - fast_copy
     - Z mirror and its cascodes at 1 um length and a third of the gate area
     - a faster copy moves the lag up, and the study puts the root near a tenth of it
     - open 534 mV, 10 pF 534 mV, 1 nF growth 3.50, shift 534 mV
     - open 545 mV (ss_cold_rcmax), 1 nF growth 4.02 (ss_hot_rcmax)

None holds: every case of every attempt latches at every corner that ran.
Under the attempts ngspice stopped with "timestep too small" at one corner for alpha_105 and fast_copy and at three for no_cancel.
This is what the loop-gain argument above predicts, since each attempt moves a lag or the gain but leaves T(0) = 2 alpha above 1 with some lag in the loop.
The ring rows of the specified block therefore stay pending with these figures, and the records can stand in the specification's out_of_reach key.
