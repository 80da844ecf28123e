* FARL model parameters at corner ss_cold, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ss_cold farl_model
+ s0=0.403575897 a=-5.82570939e-06 b=-5.3507764e-07 p=-0.00147785575 v00=0.902494927
+ v0a=-1.61574517e-05 v0b=-4.96705651e-07 v0p=0.000919273052 r_p043=0.135759501
+ r_p039=0.123417728 r_p017=0.0555379775 r_n097=-0.302469136 ro_p043=30626.82
+ ro_p039=27845.2635 ro_p017=12546.4905 ro_0=28.35623 ro_n097=68172.6545 ro_n318=225261.761
+ idd0=6.37636728e-05 gdd=2.16050553e-06
