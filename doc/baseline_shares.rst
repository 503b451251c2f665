.. ------------------------------------------------------------------
.. baseline_shares.rst  baseline mismatch along the chain, generated
.. ------------------------------------------------------------------

Baseline mismatch along the chain
=================================

This file is written by ``make baseline_shares`` (tools/baseline_shares.py) and is not edited by hand.
The run behind it is that command on commit 93d37e9 of 2026-12-23: 30
fixed-seed mismatch samples of benches/records/baseline_shares.sp at tt, with no charge and a hold at
count 30. The held baseline is split into the steps of the chain, read in track mode before the
hold. The share of a step is its covariance with the held baseline over the variance of the held
baseline, so the shares add up to 100 % and a step that cancels another has a negative share.

The sigma and share of each step are listed below.

========================================  ==========  =========
Term                                      Sigma (mV)  Share (%)
========================================  ==========  =========
vref (input replica of the CSA)           0.98        9        
ota_n offset, pz - vref                   1.40        2        
Iped through Rfb, pz_out - pz             2.29        19       
shaper, shaper_out - pz_out               2.78        10       
follower in track mode, out - shaper_out  3.76        60       
pedestal of the hold, held - tracked out  0.01        0        
held baseline                             4.72        100      
========================================  ==========  =========
