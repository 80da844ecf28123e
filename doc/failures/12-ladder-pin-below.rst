Layout script fails when a tap moves
====================================

**Seen.** The first ``signoff run signoff/farl.toml --only spec,faults`` with
the w_p017_low fault, on the working tree that became commit fad69b9, voided
the fault. Its build step ``make ladder layout`` stopped in ``passives()`` with
``KeyError: 'w_p017'``.

**Cause.** The ladder's tap pins are brought out on the array's nearer edge. With
w_p017 one unit further along the unit order, its pin fell into the lower half
and had to leave through the channel under the ladder. The channel's track list
was written out by hand with w_p043 as the only ladder pin there, so any other
tap in the lower half had no track.

**Fix.** The channel now takes every ladder pin that lands in the lower half, in
tap order. The clean layout is unchanged (140,871 polygons, compared one by one
before and after), and the faulted copy draws, passes LVS and is caught by the
model_tap row (0.556 % of span at tt in ``signoff sim signoff/farl.toml model
--corner tt`` on a patched copy).
