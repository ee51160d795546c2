Hand analysis
=============

The block
---------

The inductor is one MICCII- conveyor with y1 = G from X to Z, y2 = 2G from Y to the reference and y3 = sC from Z to Y, as in Section II of "A Novel Grounded Inductor Realization Using a Minimum Number of Active and Passive Components".
The conveyor obeys Vx = -beta Vy, Iy = 0 and Iz = -2 alpha Ix, with every current taken into its terminal.
With ideal gains the input admittance is G^2/(sC), so L = C/G^2.
We draw G = 50 uS and C = 2 pF, which gives 0.8 mH.

Derivation
----------

``python3 analysis/derive.py`` solves the terminal and node equations with sympy and prints Yin, Zin, Lp, Rp and QL.
The tests in tests/test_derive.py show that the results equal equations 3, 6, 8 and 9 of the paper (Sections II and III) symbolically:

* Lp = C alpha beta / (G^2 (2 alpha - 1))
* Rp = 2 alpha beta / (G (2 alpha + 2 alpha beta - beta - 3))
* QL = Rp / (omega Lp)

They also reproduce the paper's figures of Section IV (Lp = 94.8 uH, Rp = 43.18 kOhm, and QL = 45.5 at omega = 1e7 rad/s) and our design point, alpha = 1.1 and beta = 1, which gives 0.733 mH, 110 kOhm and QL = 23.9 at 1 MHz.

The Tcl model
-------------

analysis/model.tcl is the Tcl package ``inductor_model``, which the zin bench's post script will use.
``inductor_model::figures alpha beta G C frequency`` returns Lp, Rp, QL and the alpha region, and ``tclsh analysis/model.tcl alpha beta G C frequency`` prints them as ``name = number`` lines.
Its regions follow Section III of the paper, with the Rp sign boundary computed from beta.

=======================  ===================================  ==============  ==============
region                   alpha                                Lp              Rp
=======================  ===================================  ==============  ==============
inverted                 below 0                              positive        positive
short                    0                                    0               0
negative_inductance      0 to 0.5                             negative        negative
resistive                0.5                                  open            negative
negative_resistance      0.5 to (beta + 3)/(2 (1 + beta))     positive        negative
lossless                 (beta + 3)/(2 (1 + beta))            positive        open
positive_resistance      above (beta + 3)/(2 (1 + beta))      positive        positive
=======================  ===================================  ==============  ==============

An open element has no finite value, so the model reports it as 1e30 in its unit.
A ratio built on it, such as the zin bench's lp_over_model, is then finite and fails its row instead of voiding the run (design review finding 10).
The model refuses a missing, non-numeric or infinite input, and a G, C, beta or frequency that is not positive.

Extended model
--------------

The same script adds an output resistance Rx at X, the Z output conductance Gz, capacitances Cx, Cy and Cz from each terminal to the reference, one pole in alpha and one in beta, and the series pin resistor Rs.
The tests check two of its closed forms:

* Zin(0) = -Rx/(2 alpha - 1) at the internal X node, with Gz = 0
* Lp = C alpha beta / (G (G (2 alpha - 1) - Gz))

A behavioural ngspice deck of the same model (tests/cases/extended_model_ac.spice) agrees with the script's Zin at 1 MHz and 5 MHz within 0.01%.

Budget at every corner
----------------------

The budget table evaluates the extended model at every corner of signoff/inductor.limits.toml.
G and C come from the kit's rppd and cap_cmim corner values with their temperature coefficients, for a 1 um wide rppd unit of 10 kOhm and sixteen square cap_cmim units of 125 fF at tt.
tests/test_derive.py compares these values with the kit's models in ngspice at three corners within 0.1%.
The other quantities are the plan's budget.

=================================  =====================================
quantity                           value
=================================  =====================================
alpha                              1.07, 1.10 and 1.13
beta                               0.97 and 1.00
alpha bandwidth                    100 MHz
beta bandwidth                     50 MHz, 45 MHz at the ss hot corners
Gz                                 3 uS
Rx, and Rs at the pin              50 Ohm, and 100 Ohm of rppd
Cx, Cy and Cz                      0.2 pF, 0.1 pF and 0.1 pF
=================================  =====================================

Each figure is the worst over the six combinations of alpha and beta.
Lp is Im(Zin)/(2 pi f) at 1 MHz, and Lp/model divides it by equation 8 with the same alpha, beta, G and C, as the lp_model row does.
Rp and QL are at 1 MHz, and the phase runs from 100 kHz to 5 MHz.
``python3 analysis/derive.py --budget`` prints the table.

=============  ==========  ==============  ============  ==============  =========  ====  ===============  ===============
corner         C/G^2 (mH)  Lp (mH)         Lp/nominal    Lp/model        Rp (kOhm)  QL    phase min (deg)  phase max (deg)
=============  ==========  ==============  ============  ==============  =========  ====  ===============  ===============
tt             0.800       0.724 to 0.786  0.91 to 0.98  1.040 to 1.046  70.7       15.0  74.7             88.1
ss_hot_rcmax   1.105       1.005 to 1.092  1.26 to 1.37  1.045 to 1.053  84.9       13.0  71.6             88.0
ss_hot_rcmin   0.608       0.548 to 0.595  0.69 to 0.74  1.036 to 1.042  56.7       15.9  76.1             88.0
ss_cold_rcmax  1.043       0.947 to 1.029  1.18 to 1.29  1.044 to 1.051  83.8       13.6  72.5             88.1
ss_cold_rcmin  0.574       0.517 to 0.561  0.65 to 0.70  1.035 to 1.040  56.2       16.7  76.9             88.1
ff_hot_rcmax   1.105       1.005 to 1.093  1.26 to 1.37  1.046 to 1.053  87.5       13.4  72.1             88.1
ff_hot_rcmin   0.608       0.549 to 0.595  0.69 to 0.74  1.037 to 1.042  58.8       16.5  76.7             88.1
ff_cold_rcmax  1.043       0.947 to 1.029  1.18 to 1.29  1.044 to 1.051  83.8       13.6  72.5             88.1
ff_cold_rcmin  0.574       0.517 to 0.561  0.65 to 0.70  1.035 to 1.040  56.2       16.7  76.9             88.1
sf_hot         0.832       0.754 to 0.818  0.94 to 1.02  1.041 to 1.048  72.9       14.9  74.5             88.1
sf_cold        0.785       0.710 to 0.771  0.89 to 0.96  1.040 to 1.046  69.8       15.1  74.8             88.1
fs_hot         0.832       0.754 to 0.818  0.94 to 1.02  1.041 to 1.048  72.9       14.9  74.5             88.1
fs_cold        0.785       0.710 to 0.771  0.89 to 0.96  1.040 to 1.046  69.8       15.1  74.8             88.1
=============  ==========  ==============  ============  ==============  =========  ====  ===============  ===============

Findings
--------

Every binding row that the model can judge holds at every corner: Lp/model within 0.9 to 1.1, Rp positive, QL of at least 5, and a phase between 60 and 90 degrees.
Lp/model stays near 60/(60 - 3) = 1.05, the share of Gz alone (design review finding 4).

Two results differ from the design review.

* The stretch row lp_nominal (0.75 to 1.25) is missed at all eight rc corners, not only at the four rcmin corners of finding 9. At the rcmax corners C/G^2 itself is 1.30 to 1.38 times nominal, as finding 8 says, and even alpha = 1.13, the budget's upper edge, leaves Lp at 1.18 to 1.26 times nominal.
* The smallest phase is 71.6 degrees at ss_hot_rcmax, with alpha = 1.13 and beta = 1. Finding 8 reports about 1 degree of margin over the 60 degree row there. Most of our loss comes from Rp itself: without poles, parasitic capacitances and Gz the same point gives 72.3 degrees at 5 MHz. We have not settled the difference, which may lie in the form of the lags that the review used, and we keep it open as a case until the transistor-level zin bench measures the phase.

The budget model says nothing about stability. The stability study computes the natural frequencies of the same model.
