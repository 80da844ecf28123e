* FARL model parameters at corner ff_hot, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ff_hot farl_model
+ s0=0.402998269 a=-1.21153303e-06 b=-5.36715808e-07 p=-0.000253433684 v00=0.901721483
+ v0a=-8.94521234e-06 v0b=-4.56306536e-07 v0p=0.000657832339 r_p043=0.135821893
+ r_p039=0.123474448 r_p017=0.0555635017 r_n097=-0.302469136 ro_p043=23455.305
+ ro_p039=21326.0745 ro_p017=9615.203 ro_0=32.5798 ro_n097=52193.4845 ro_n318=172424.379
+ idd0=8.57658411e-05 gdd=3.57797805e-06 ks=0.00137996423 kv=0.00102486153
