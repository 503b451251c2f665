.. ------------------------------------------------------------------
.. model.rst  model figures of the channel, generated
.. ------------------------------------------------------------------

Model records
=============

This file is written by ``make model_records`` (tools/model_records.py) and is not edited by hand.
The run behind every figure below is that command on commit ce0c029 of 2026-12-22. The model takes its
parameters from the block runs of the model bench at each corner, with the csa core from its extracted
layout and every other block from its schematic. Transistor figures come from the same run's whole
channel (held signal) and from the enc bench at the capacitances named.

1 Parameters
------------

The fitted parameters at each corner are listed below.

==================================================  ======  =======  ======
Parameter                                           tt      ss_cold  ff_hot
==================================================  ======  =======  ======
Pz charge through the CSA rise, per input charge    5.9464  5.9578   5.9253
Pz charge of the slow residual, per input charge    0.0821  0.0546   0.1142
Residual time constant (us)                         9.11    8.95     8.50  
CSA rise time constant (us)                         0.173   0.187    0.153 
CSA input capacitance, from the rise at 20 pF (pF)  26.6    29.8     23.9  
CSA charge gain (mV/fC)                             1.505   1.348    1.698 
CSA decay time constant (us)                        9.06    7.97     9.24  
Pole-zero transresistance (kohm)                    504.0   539.5    459.3 
tau0 (us)                                           1.237   1.501    0.986 
Shaper double-pole time constant (us)               0.699   1.056    0.648 
Shaper gain                                         1.0030  1.0013   1.0017
Follower gain at the baseline                       0.9610  0.9634   0.9600
Series noise at 100 kHz (nV/rtHz)                   1.99    1.76     2.11  
Amplifier capacitance at 100 kHz (pF)               10.4    11.5     10.0  
Parallel noise at 100 kHz, leakage apart (fA/rtHz)  97      92       102   
==================================================  ======  =======  ======

2 Model against transistors
---------------------------

The model's held signal is read at the whole channel's hold instant at each corner.

====================================  =====  =======  ======
Figure                                tt     ss_cold  ff_hot
====================================  =====  =======  ======
Held 100 fC signal, model (mV)        67.65  60.38    77.01 
Held 100 fC signal, transistors (mV)  67.13  59.62    76.36 
Difference (%)                        0.78   1.27     0.85  
Peaking time, model (us)              3.06   3.65     2.50  
ENC at 100 pF, model (e-)             1175   1075     1247  
ENC at 100 pF, transistors (e-)       1171   1080     1242  
====================================  =====  =======  ======

3 Noise against detector capacitance
------------------------------------

A straight line through the model's ENC from 0 to 200 pF, with 2 nA of leakage, gives these terms.

==============  ====  =======  ======
Term            tt    ss_cold  ff_hot
==============  ====  =======  ======
Intercept (e-)  783   788      749   
Slope (e-/pF)   4.41  3.29     5.49  
==============  ====  =======  ======

The ENC in electrons at each capacitance is given as model / transistors where the enc bench ran.

==========  ===========  ===========  ===========
C_det (pF)  tt           ss_cold      ff_hot     
==========  ===========  ===========  ===========
0           875          862          854        
20          897 / 900    876 / 884    885 / 888  
40          942          907          946        
60          1005         952          1031       
80          1084         1009         1133       
100         1175 / 1171  1075 / 1080  1247 / 1242
120         1275         1150         1370       
140         1381         1231         1500       
160         1493         1317         1635       
180         1608         1407         1772       
200         1727 / 1710  1500 / 1498  1912 / 1893
==========  ===========  ===========  ===========

4 Linearity and line width
--------------------------

The model's linearity and the 662 keV line width of Ce:GAGG (57,000 photons/MeV, APD quantum efficiency 0.8, gain 50, excess noise factor 2.2) are listed below. The last line takes the same statistics with the ENC that a hold freezes on CH, read by the enc_held bench of the same run, which is the larger of its two figures.

=============================================  ======  =======  ======
Figure                                         tt      ss_cold  ff_hot
=============================================  ======  =======  ======
INL, 0 to 300 fC in 5 fC steps (%)             0.079   0.047    0.101 
Gain at 100 fC (mV/fC)                         0.6765  0.6038   0.7701
662 keV FWHM at 100 pF (%)                     2.019   2.017    2.020 
ENC at out in track mode, enc_held bench (e-)  1160    1068     1230  
ENC on CH to 10 GHz, enc_held bench (e-)       1194    1102     1265  
662 keV FWHM with the ENC on CH (%)            2.019   2.018    2.020 
=============================================  ======  =======  ======
