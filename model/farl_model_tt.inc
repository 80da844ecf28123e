* FARL model parameters at corner tt, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_tt farl_model
+ s0=0.403178688 a=-3.61957097e-06 b=-5.38790355e-07 p=-0.00114624113 v00=0.901936162
+ v0a=-1.36153603e-05 v0b=-4.85038763e-07 v0p=0.000438280397 r_p043=0.135800321
+ r_p039=0.123454838 r_p017=0.0555546769 r_n097=-0.302469136 ro_p043=27169.622
+ ro_p039=24702.3515 ro_p017=11132.2665 ro_0=28.64417 ro_n097=60471.597 ro_n318=199801.862
+ idd0=7.18280545e-05 gdd=2.74012663e-06
