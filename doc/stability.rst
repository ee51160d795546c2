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
