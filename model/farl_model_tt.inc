* FARL model parameters at corner tt, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_tt farl_model
+ s0=0.403324965 a=-2.70838346e-06 b=-5.37875425e-07 p=-0.000449809809 v00=0.902067
+ v0a=-1.30473732e-05 v0b=-4.84699125e-07 v0p=0.000843474566 r_p043=0.135800318
+ r_p039=0.123454835 r_p017=0.0555546756 r_n097=-0.302469136 ro_p043=27169.624
+ ro_p039=24702.4115 ro_p017=11132.292 ro_0=28.64795 ro_n097=60471.631 ro_n318=199801.744
+ idd0=7.23201478e-05 gdd=2.75092828e-06 ks=0.00269756083 kv=0.00195588155
