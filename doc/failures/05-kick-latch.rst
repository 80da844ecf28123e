Start-up kick holding a high-current state
==========================================

**Seen.** ``signoff sim signoff/farl.toml dc --corner ff_hot`` (commit 1d4b842)
voided 22 of 30 samples, and the nominal operating point at ff_hot drew 1.22 mA
with the span at 1.49 V. The power-up transient itself was fine.

**Cause.** The kick nfet (w=1 l=1) could sink 60 uA and pulled pg to 0.31 V. With
pg that low, the comparator's tail (a core unit) carries tens of uA, its pair
leaves weak inversion, and the 2:1 width skew becomes an offset near 100 mV. The
release point rose above va, so the comparator kept asking for the kick that
caused it. The amplifier could not win against 60 uA.

**Fix.** The kick is now w=1 l=20, a few uA at most. That is still several times
what the amplifier can source in the low-current state, where its bias is
halved, but less than it can source in any high-current state, where its bias
grows with the core current. The high-current solution no longer exists at any
corner.
