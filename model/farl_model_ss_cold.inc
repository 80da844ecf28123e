* FARL model parameters at corner ss_cold, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ss_cold farl_model
+ s0=0.40357583 a=-5.82734142e-06 b=-5.3510242e-07 p=-0.00147771293 v00=0.902288214
+ v0a=-1.70141153e-05 v0b=-5.02033828e-07 v0p=0.000964877004 r_p043=0.135759567
+ r_p039=0.123417788 r_p017=0.0555380045 r_n097=-0.302469136 ro_p043=30648.1665
+ ro_p039=27866.613 ro_p017=12567.8455 ro_0=49.52648 ro_n097=68193.99 ro_n318=225282.98
+ idd0=5.86388967e-05 gdd=2.10780133e-06
