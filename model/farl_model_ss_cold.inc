* FARL model parameters at corner ss_cold, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ss_cold farl_model
+ s0=0.403706237 a=-4.60004185e-06 b=-5.36824005e-07 p=-0.000752806402 v00=0.902609863
+ v0a=-1.53697161e-05 v0b=-4.97798447e-07 v0p=0.00136142386 r_p043=0.135759474
+ r_p039=0.123417703 r_p017=0.0555379665 r_n097=-0.302469136 ro_p043=30626.803
+ ro_p039=27845.2445 ro_p017=12546.484 ro_0=28.35997 ro_n097=68172.638 ro_n318=225261.669
+ idd0=6.41675718e-05 gdd=2.19773516e-06 ks=0.00238391597 kv=0.00186488144
