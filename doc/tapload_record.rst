Tap load
========

Each tap drives the input gates of the column processor's multipliers, and the
benches model them as nfet_01v8 gates (l=6.7) with source, drain and body on
vss. A gate's capacitance depends on its voltage: it is near the oxide value
well above threshold and falls as the gate comes down towards it. The old load,
two w=10 gates on every tap, gave 1.0 pF at 0.9 V but only 0.60 pF at 0.45 V at
ss_cold, so the lower taps were loaded more lightly than the multipliers will
load them (failure note "Tap load short at the low taps").

Every tap now has a load of its own in ``benches/tapload.sp``, two repeated
nfet_01v8 gates whose width is chosen so that the load is at least 1 pF over
the tap's whole range at every corner. The range takes the trim's end codes and
the corners into account: V0 from 3.5 % below to 3.5 % above 0.9 V, and the
span from 380 to 420 mV. That takes w_n318 down to 0.448 V and w_p043 up to
0.988 V.

.. list-table::
   :header-rows: 1

   * - tap
     - subcircuit
     - gates
     - range (V)
   * - w_p043
     - farl_tapload_p043
     - 2 x w=10.1 l=6.7
     - 0.920 to 0.988
   * - w_p039
     - farl_tapload_p039
     - 2 x w=10.1 l=6.7
     - 0.915 to 0.983
   * - w_p017
     - farl_tapload_p017
     - 2 x w=10.2 l=6.7
     - 0.889 to 0.955
   * - w_0
     - farl_tapload_0
     - 2 x w=10.2 l=6.7
     - 0.868 to 0.931
   * - w_n097
     - farl_tapload_n097
     - 2 x w=10.5 l=6.7
     - 0.741 to 0.816
   * - w_n318
     - farl_tapload_n318
     - 2 x w=16.8 l=6.7
     - 0.448 to 0.551

Measurement
-----------

``python3 -m farl.tapload`` puts each load on a source of its own at five
voltages across its range, with the kit's corner models as signoff includes
them (mismatch off), and reads the capacitance from the source's imaginary
current in a 100 kHz AC analysis. The model is quasi-static, so the figure is
the same from 1 kHz to 10 MHz. ``tests/test_tapload.py`` runs it at every
corner and holds the least value of every load between 1.00 and 1.05 pF.

The table gives the capacitance at the low and the high end of each range, in
pF, from ``python3 -m farl.tapload --out build/scratch/tapload_2dec6ac`` on
commit 2dec6ac.

.. list-table::
   :header-rows: 1

   * - tap
     - tt
     - ss_cold
     - ff_hot
   * - w_p043
     - 1.018 / 1.028
     - 1.023 / 1.032
     - 1.013 / 1.022
   * - w_p039
     - 1.017 / 1.027
     - 1.022 / 1.032
     - 1.012 / 1.022
   * - w_p017
     - 1.023 / 1.033
     - 1.027 / 1.038
     - 1.018 / 1.028
   * - w_0
     - 1.019 / 1.030
     - 1.023 / 1.035
     - 1.014 / 1.025
   * - w_n097
     - 1.010 / 1.036
     - 1.009 / 1.039
     - 1.009 / 1.031
   * - w_n318
     - 1.166 / 1.392
     - 1.016 / 1.319
     - 1.277 / 1.442

The taps at and above w_0 are least loaded at ff_hot, w_n318 at ss_cold, where
the threshold is highest. Note that w_n318 must carry 1.29 pF at 0.5 V at tt
to hold 1 pF at its low end at ss_cold.

The old load, measured the same way (``python3 -m farl.tapload --subckt
farl_tapload``), gives 0.767 pF at 0.5 V at tt, 0.699 pF at ss_cold and
0.813 pF at ff_hot. The design review quotes 0.77, 0.68 and 0.85 pF for the
same point. We could not find the run behind its two corner figures, and ours
come from the same model files that signoff includes.

Effect on the kick
------------------

The heavier load slows the lower taps after a kick. With
``signoff sim signoff/farl.toml kick --corner tt`` on commit 2dec6ac,
kick_settle is 1496 ns at tt (1104 ns with the old load, run
build/scratch/kick_old), set by w_n318, with w_n097 at 1156 ns. At ss_cold
the same run gives 1578 ns against the project row's 2000 ns. Every other row
is to be rerun on the new load.
