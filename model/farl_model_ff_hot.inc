* FARL model parameters at corner ff_hot, fitted to the extracted core by
* farl/model_bench.py (make model). Generated, do not edit. Load farl_model.osdi
* (openvaf model/farl_model.va) with pre_osdi before this card.
.model farl_ff_hot farl_model
+ s0=0.402844254 a=-1.8284799e-06 b=-5.40859144e-07 p=-0.000894175885 v00=0.901296285
+ v0a=-1.31126824e-05 v0b=-4.95746265e-07 v0p=0.000272849007 r_p043=0.135821927
+ r_p039=0.123474479 r_p017=0.0555635156 r_n097=-0.302469136 ro_p043=23462.354
+ ro_p039=21333.121 ro_p017=9622.2465 ro_0=39.86418 ro_n097=52200.534 ro_n318=172431.366
+ idd0=7.63578883e-05 gdd=3.50154014e-06
