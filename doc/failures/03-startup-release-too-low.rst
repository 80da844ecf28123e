Start-up released into the low-current state
============================================

**Seen.** ``signoff sim signoff/farl.toml dc --corner ss_cold`` (30 mismatch
samples, commit 96bb3e9) voided four samples. Sample 8 sat at va = 0.649 V with
28.7 uA of supply current and a span of 215 mV.

**Cause.** The first start-up sensed va with an nfet (w=4 l=1) against a weak
pull-up and let go near 0.60 V. Mismatch between M1 and M2 (0.22 % sigma) and
the amplifier offset act like an input offset of a few mV, and with that the
Banba core has a stable low-current state where Q1 carries nanoamps and va is
about VBE1 - 150 mV. At -20 C that is above the nfet's release point. The nfet
threshold also moves with process in a way VBE does not, so no single size fits
both fast-cold and slow-hot.

**Fix.** The start-up now compares va with a replica: one core unit from pg into
four pnp, about VBE1 - 85 mV in the running state. The comparator's va side is
twice as wide, so with equal inputs (as at zero current) it asks for a kick, and
it lets go at about the replica plus 25 mV. The release point then tracks VBE1
over process and temperature. All 30 samples start at every corner since.
