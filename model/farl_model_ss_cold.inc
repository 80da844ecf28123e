* FARL model parameters at corner ss_cold, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ss_cold farl_model
+ s0=0.403710691 a=-4.5938986e-06 b=-5.37028443e-07 p=-0.000705750178 v00=0.902614277
+ v0a=-1.53959406e-05 v0b=-4.97703206e-07 v0p=0.00138475014 r_p043=0.135759464
+ r_p039=0.123417695 r_p017=0.0555379627 r_n097=-0.302469136 ro_p043=30626.801
+ ro_p039=27845.229 ro_p017=12546.4775 ro_0=28.36014 ro_n097=68172.6295 ro_n318=225261.651
+ idd0=6.58583744e-05 gdd=2.18782007e-06 ks=0.00135815976 kv=0.0010093702
