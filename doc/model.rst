.. ------------------------------------------------------------------
.. model.rst  model figures of the channel, generated
.. ------------------------------------------------------------------

Model records
=============

This file is written by ``make model_records`` (tools/model_records.py) and is not edited by hand.
The run behind every figure below is that command on commit 93d37e9 of 2026-12-23. The model takes its
parameters from the block runs of the model bench at each corner, with every leaf from the extraction
of its layout. Transistor figures come from the same run's whole
channel (held signal) and from the enc bench at the capacitances named.

1 Parameters
------------

The fitted parameters at each corner are listed below.

==================================================  ======  =======  ======
Parameter                                           tt      ss_cold  ff_hot
==================================================  ======  =======  ======
Pz charge through the CSA rise, per input charge    5.9507  5.9655   5.9289
Pz charge of the slow residual, per input charge    0.0783  0.0518   0.1097
Residual time constant (us)                         9.19    9.00     8.54  
CSA rise time constant (us)                         0.171   0.185    0.151 
CSA input capacitance, from the rise at 20 pF (pF)  27.8    31.3     25.0  
CSA charge gain (mV/fC)                             1.506   1.349    1.699 
CSA decay time constant (us)                        9.06    7.96     9.23  
Pole-zero transresistance (kohm)                    502.9   537.2    457.6 
tau0 (us)                                           1.243   1.504    0.991 
Shaper double-pole time constant (us)               0.692   1.091    0.604 
Shaper gain                                         1.0035  1.0009   1.0021
Follower gain at the baseline                       0.9608  0.9632   0.9598
Series noise at 100 kHz (nV/rtHz)                   1.99    1.75     2.11  
Amplifier capacitance at 100 kHz (pF)               10.8    11.8     10.5  
Parallel noise at 100 kHz, leakage apart (fA/rtHz)  92      87       95    
==================================================  ======  =======  ======

2 Model against transistors
---------------------------

The model's held signal is read at the whole channel's hold instant at each corner.

====================================  =====  =======  ======
Figure                                tt     ss_cold  ff_hot
====================================  =====  =======  ======
Held 100 fC signal, model (mV)        66.01  59.11    74.74 
Held 100 fC signal, transistors (mV)  65.36  58.08    74.04 
Difference (%)                        0.99   1.78     0.95  
Peaking time, model (us)              3.11   3.71     2.55  
ENC at 100 pF, model (e-)             1128   1023     1208  
ENC at 100 pF, transistors (e-)       1126   1032     1206  
====================================  =====  =======  ======

3 Noise against detector capacitance
------------------------------------

A straight line through the model's ENC from 0 to 200 pF, with 2 nA of leakage, gives these terms.

==============  ====  =======  ======
Term            tt    ss_cold  ff_hot
==============  ====  =======  ======
Intercept (e-)  709   711      688   
Slope (e-/pF)   4.65  3.52     5.68  
==============  ====  =======  ======

The ENC in electrons at each capacitance is given as model / transistors where the enc bench ran.

==========  ===========  ===========  ===========
C_det (pF)  tt           ss_cold      ff_hot     
==========  ===========  ===========  ===========
0           799          783          789        
20          825 / 831    802 / 814    825 / 832  
40          877          838          892        
60          947          889          983        
80          1032         952          1089       
100         1128 / 1126  1023 / 1032  1208 / 1206
120         1232         1103         1335       
140         1343         1187         1467       
160         1457         1277         1604       
180         1575         1370         1743       
200         1696 / 1681  1465 / 1466  1884 / 1868
==========  ===========  ===========  ===========

4 Linearity and line width
--------------------------

The model's linearity and the 662 keV line width of Ce:GAGG (57,000 photons/MeV, APD quantum efficiency 0.8, gain 50, excess noise factor 2.2) are listed below. The last line takes the same statistics with the ENC that a hold freezes on CH, read by the enc_held bench of the same run, which is the larger of its two figures.

=============================================  ======  =======  ======
Figure                                         tt      ss_cold  ff_hot
=============================================  ======  =======  ======
INL, 0 to 300 fC in 5 fC steps (%)             0.090   0.063    0.122 
Gain at 100 fC (mV/fC)                         0.6601  0.5911   0.7474
662 keV FWHM at 100 pF (%)                     2.018   2.017    2.019 
ENC at out in track mode, enc_held bench (e-)  1129    1036     1206  
ENC on CH to 10 GHz, enc_held bench (e-)       1151    1055     1230  
662 keV FWHM with the ENC on CH (%)            2.018   2.017    2.019 
=============================================  ======  =======  ======
