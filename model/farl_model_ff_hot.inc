* FARL model parameters at corner ff_hot, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ff_hot farl_model
+ s0=0.403002038 a=-1.04221651e-06 b=-5.36078129e-07 p=-0.000228746231 v00=0.901714877
+ v0a=-8.89425669e-06 v0b=-4.56249477e-07 v0p=0.000654070012 r_p043=0.135821898
+ r_p039=0.123474453 r_p017=0.0555635037 r_n097=-0.302469136 ro_p043=23455.303
+ ro_p039=21326.077 ro_p017=9615.1955 ro_0=32.57962 ro_n097=52193.4895 ro_n318=172424.359
+ idd0=8.36415203e-05 gdd=3.56049262e-06 ks=0.00296023222 kv=0.00203415695
