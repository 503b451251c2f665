.. ------------------------------------------------------------------
.. model.rst  model figures of the channel, generated
.. ------------------------------------------------------------------

Model records
=============

This file is written by ``make model_records`` (tools/model_records.py) and is not edited by hand.
The run behind every figure below is that command on commit ba3859a of 2026-12-22. The model takes its
parameters from the block runs of the model bench at each corner, with the csa core from its extracted
layout and every other block from its schematic. Transistor figures come from the same run's whole
channel (held signal) and from the enc bench at the capacitances named.

1 Parameters
------------

The fitted parameters at each corner are listed below.

==================================================  ======  =======  ======
Parameter                                           tt      ss_cold  ff_hot
==================================================  ======  =======  ======
Pz charge through the CSA rise, per input charge    5.7186  5.7232   5.6995
Pz charge of the slow residual, per input charge    0.2928  0.2776   0.3200
Residual time constant (us)                         7.23    6.32     7.37  
CSA rise time constant (us)                         0.195   0.251    0.145 
CSA input capacitance, from the rise at 20 pF (pF)  34.3    34.7     33.5  
CSA charge gain (mV/fC)                             1.470   1.322    1.652 
CSA decay time constant (us)                        9.24    8.34     9.09  
Pole-zero transresistance (kohm)                    504.0   539.6    459.1 
tau0 (us)                                           1.237   1.505    0.985 
Shaper double-pole time constant (us)               1.344   1.628    1.071 
Shaper gain                                         0.9978  0.9969   0.9986
Follower gain at the baseline                       0.9616  0.9650   0.9590
Series noise at 100 kHz (nV/rtHz)                   2.29    2.20     2.25  
Amplifier capacitance at 100 kHz (pF)               7.8     9.8      6.5   
Parallel noise at 100 kHz, leakage apart (fA/rtHz)  106     101      112   
==================================================  ======  =======  ======

2 Model against transistors
---------------------------

The model's held signal is read at the whole channel's hold instant at each corner.

====================================  =====  =======  ======
Figure                                tt     ss_cold  ff_hot
====================================  =====  =======  ======
Held 100 fC signal, model (mV)        60.33  53.50    68.37 
Held 100 fC signal, transistors (mV)  60.82  54.26    68.69 
Difference (%)                        0.80   1.41     0.47  
Peaking time, model (us)              3.02   3.73     2.38  
ENC at 100 pF, model (e-)             1438   1378     1454  
ENC at 100 pF, transistors (e-)       1448   1380     1468  
====================================  =====  =======  ======

3 Noise against detector capacitance
------------------------------------

A straight line through the model's ENC from 0 to 200 pF, with 2 nA of leakage, gives these terms.

==============  ====  =======  ======
Term            tt    ss_cold  ff_hot
==============  ====  =======  ======
Intercept (e-)  996   978      986   
Slope (e-/pF)   5.11  4.68     5.33  
==============  ====  =======  ======

The ENC in electrons at each capacitance is given as model / transistors where the enc bench ran.

==========  ===========  ===========  ===========
C_det (pF)  tt           ss_cold      ff_hot     
==========  ===========  ===========  ===========
0           1123         1100         1109       
20          1134 / 1180  1107 / 1143  1126 / 1176
40          1178         1144         1177       
60          1246         1204         1251       
80          1334         1283         1345       
100         1438 / 1448  1378 / 1380  1454 / 1468
120         1555         1485         1575       
140         1682         1604         1706       
160         1818         1730         1845       
180         1959         1863         1989       
200         2106 / 2088  2001 / 1974  2138 / 2124
==========  ===========  ===========  ===========

4 Linearity and line width
--------------------------

The model's linearity and the 662 keV line width of Ce:GAGG (57,000 photons/MeV, APD quantum efficiency 0.8, gain 50, excess noise factor 2.2) are listed below.

==================================  ======  =======  ======
Figure                              tt      ss_cold  ff_hot
==================================  ======  =======  ======
INL, 0 to 300 fC in 5 fC steps (%)  0.066   0.026    0.120 
Gain at 100 fC (mV/fC)              0.6033  0.5350   0.6837
662 keV FWHM at 100 pF (%)          2.023   2.022    2.023 
==================================  ======  =======  ======
