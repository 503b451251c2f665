.. ------------------------------------------------------------------
.. model.rst  model figures of the channel, generated
.. ------------------------------------------------------------------

Model records
=============

This file is written by ``make model_records`` (tools/model_records.py) and is not edited by hand.
The run behind every figure below is that command on commit 975edee of 2026-12-22. The model takes its
parameters from the block runs of the model bench at each corner, with the csa core from its extracted
layout and every other block from its schematic. Transistor figures come from the same run's whole
channel (held signal) and from the enc bench at the capacitances named.

1 Parameters
------------

The fitted parameters at each corner are listed below.

==================================================  ======  =======  ======
Parameter                                           tt      ss_cold  ff_hot
==================================================  ======  =======  ======
Pz charge through the CSA rise, per input charge    5.7955  5.8264   5.7616
Pz charge of the slow residual, per input charge    0.2597  0.2169   0.2993
Residual time constant (us)                         7.54    7.11     7.19  
CSA rise time constant (us)                         0.186   0.243    0.138 
CSA input capacitance, from the rise at 20 pF (pF)  26.6    29.7     23.5  
CSA charge gain (mV/fC)                             1.475   1.327    1.657 
CSA decay time constant (us)                        9.30    8.40     9.14  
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
Held 100 fC signal, model (mV)        61.07  54.25    69.11 
Held 100 fC signal, transistors (mV)  60.82  54.26    68.69 
Difference (%)                        0.42   0.01     0.61  
Peaking time, model (us)              3.02   3.72     2.38  
ENC at 100 pF, model (e-)             1430   1368     1445  
ENC at 100 pF, transistors (e-)       1448   1380     1468  
====================================  =====  =======  ======

3 Noise against detector capacitance
------------------------------------

A straight line through the model's ENC from 0 to 200 pF, with 2 nA of leakage, gives these terms.

==============  ====  =======  ======
Term            tt    ss_cold  ff_hot
==============  ====  =======  ======
Intercept (e-)  999   974      994   
Slope (e-/pF)   5.03  4.63     5.21  
==============  ====  =======  ======

The ENC in electrons at each capacitance is given as model / transistors where the enc bench ran.

==========  ===========  ===========  ===========
C_det (pF)  tt           ss_cold      ff_hot     
==========  ===========  ===========  ===========
0           1130         1100         1124       
20          1137 / 1180  1104 / 1143  1134 / 1176
40          1177         1138         1179       
60          1241         1196         1248       
80          1327         1273         1338       
100         1430 / 1448  1368 / 1380  1445 / 1468
120         1546         1475         1565       
140         1673         1593         1695       
160         1808         1720         1833       
180         1950         1853         1977       
200         2097 / 2088  1992 / 1974  2126 / 2124
==========  ===========  ===========  ===========

4 Linearity and line width
--------------------------

The model's linearity and the 662 keV line width of Ce:GAGG (57,000 photons/MeV, APD quantum efficiency 0.8, gain 50, excess noise factor 2.2) are listed below.

==================================  ======  =======  ======
Figure                              tt      ss_cold  ff_hot
==================================  ======  =======  ======
INL, 0 to 300 fC in 5 fC steps (%)  0.123   0.084    0.166 
Gain at 100 fC (mV/fC)              0.6107  0.5425   0.6911
662 keV FWHM at 100 pF (%)          2.023   2.022    2.023 
==================================  ======  =======  ======
