.. ------------------------------------------------------------------
.. model.rst  model figures of the channel, generated
.. ------------------------------------------------------------------

Model records
=============

This file is written by ``make model_records`` (tools/model_records.py) and is not edited by hand.
The run behind every figure below is that command on commit c6b05e9 of 2026-12-23. The model takes its
parameters from the block runs of the model bench at each corner, with the csa core from its extracted
layout and every other block from its schematic. Transistor figures come from the same run's whole
channel (held signal) and from the enc bench at the capacitances named.

1 Parameters
------------

The fitted parameters at each corner are listed below.

==================================================  ======  =======  ======
Parameter                                           tt      ss_cold  ff_hot
==================================================  ======  =======  ======
Pz charge through the CSA rise, per input charge    5.9457  5.9582   5.9256
Pz charge of the slow residual, per input charge    0.0820  0.0545   0.1141
Residual time constant (us)                         9.14    9.00     8.51  
CSA rise time constant (us)                         0.173   0.187    0.153 
CSA input capacitance, from the rise at 20 pF (pF)  27.3    30.3     24.7  
CSA charge gain (mV/fC)                             1.505   1.348    1.698 
CSA decay time constant (us)                        9.06    7.97     9.24  
Pole-zero transresistance (kohm)                    502.9   537.2    457.6 
tau0 (us)                                           1.231   1.492    0.980 
Shaper double-pole time constant (us)               0.688   1.075    0.616 
Shaper gain                                         1.0030  1.0011   1.0017
Follower gain at the baseline                       0.9610  0.9633   0.9600
Series noise at 100 kHz (nV/rtHz)                   1.99    1.75     2.11  
Amplifier capacitance at 100 kHz (pF)               10.8    11.9     10.5  
Parallel noise at 100 kHz, leakage apart (fA/rtHz)  91      87       95    
==================================================  ======  =======  ======

2 Model against transistors
---------------------------

The model's held signal is read at the whole channel's hold instant at each corner.

====================================  =====  =======  ======
Figure                                tt     ss_cold  ff_hot
====================================  =====  =======  ======
Held 100 fC signal, model (mV)        67.15  59.89    76.33 
Held 100 fC signal, transistors (mV)  66.63  59.08    75.66 
Difference (%)                        0.78   1.38     0.89  
Peaking time, model (us)              3.06   3.65     2.50  
ENC at 100 pF, model (e-)             1127   1024     1209  
ENC at 100 pF, transistors (e-)       1125   1029     1206  
====================================  =====  =======  ======

3 Noise against detector capacitance
------------------------------------

A straight line through the model's ENC from 0 to 200 pF, with 2 nA of leakage, gives these terms.

==============  ====  =======  ======
Term            tt    ss_cold  ff_hot
==============  ====  =======  ======
Intercept (e-)  702   706      680   
Slope (e-/pF)   4.71  3.57     5.77  
==============  ====  =======  ======

The ENC in electrons at each capacitance is given as model / transistors where the enc bench ran.

==========  ===========  ===========  ===========
C_det (pF)  tt           ss_cold      ff_hot     
==========  ===========  ===========  ===========
0           792          779          782        
20          820 / 825    799 / 809    819 / 824  
40          872          836          887        
60          943          887          979        
80          1030         951          1088       
100         1127 / 1125  1024 / 1029  1209 / 1206
120         1233         1104         1337       
140         1345         1190         1471       
160         1461         1281         1610       
180         1580         1375         1750       
200         1702 / 1686  1471 / 1468  1893 / 1876
==========  ===========  ===========  ===========

4 Linearity and line width
--------------------------

The model's linearity and the 662 keV line width of Ce:GAGG (57,000 photons/MeV, APD quantum efficiency 0.8, gain 50, excess noise factor 2.2) are listed below. The last line takes the same statistics with the ENC that a hold freezes on CH, read by the enc_held bench of the same run, which is the larger of its two figures.

=============================================  ======  =======  ======
Figure                                         tt      ss_cold  ff_hot
=============================================  ======  =======  ======
INL, 0 to 300 fC in 5 fC steps (%)             0.080   0.046    0.100 
Gain at 100 fC (mV/fC)                         0.6715  0.5989   0.7633
662 keV FWHM at 100 pF (%)                     2.018   2.017    2.019 
ENC at out in track mode, enc_held bench (e-)  1127    1033     1205  
ENC on CH to 10 GHz, enc_held bench (e-)       1149    1052     1229  
662 keV FWHM with the ENC on CH (%)            2.018   2.017    2.019 
=============================================  ======  =======  ======
