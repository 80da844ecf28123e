* FARL model parameters at corner tt, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_tt farl_model
+ s0=0.403178601 a=-3.62317008e-06 b=-5.3884188e-07 p=-0.00114617889 v00=0.901712522
+ v0a=-1.52486436e-05 v0b=-4.98083188e-07 v0p=0.000446887829 r_p043=0.135800367
+ r_p039=0.123454879 r_p017=0.0555546955 r_n097=-0.302469136 ro_p043=27184.726
+ ro_p039=24717.455 ro_p017=11147.374 ro_0=43.67278 ro_n097=60486.6945 ro_n318=199816.799
+ idd0=6.60600038e-05 gdd=2.69141478e-06
