* FARL model parameters at corner ff_hot, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ff_hot farl_model
+ s0=0.402844374 a=-1.81812429e-06 b=-5.40691095e-07 p=-0.000894224408 v00=0.901570807
+ v0a=-9.35572115e-06 v0b=-4.58488044e-07 v0p=0.000284501393 r_p043=0.13582187
+ r_p039=0.123474428 r_p017=0.0555634924 r_n097=-0.302469136 ro_p043=23455.2885
+ ro_p039=21326.0515 ro_p017=9615.177 ro_0=32.57702 ro_n097=52193.4995 ro_n318=172424.527
+ idd0=8.30303945e-05 gdd=3.55086634e-06
