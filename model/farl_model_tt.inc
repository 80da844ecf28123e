* FARL model parameters at corner tt, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_tt farl_model
+ s0=0.40332533 a=-2.81250292e-06 b=-5.3821039e-07 p=-0.000439514865 v00=0.902072805
+ v0a=-1.30911955e-05 v0b=-4.84630084e-07 v0p=0.000855568869 r_p043=0.135800316
+ r_p039=0.123454833 r_p017=0.0555546749 r_n097=-0.302469136 ro_p043=27169.649
+ ro_p039=24702.3755 ro_p017=11132.293 ro_0=28.64798 ro_n097=60471.6135 ro_n318=199801.744
+ idd0=7.41901194e-05 gdd=2.76654322e-06 ks=0.00137101707 kv=0.00101862642
