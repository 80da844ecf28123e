Resistor pins not joined to their tracks
========================================

**Seen.** ``signoff run signoff/farl_core.toml --only drc,lvs`` on the first
whole core with the resistor arrays passed DRC and failed LVS: "port va lacks 1
pnp_05v5_w3p40l3p40 emitter, 1 res_high_po end", with the same for v0ref and
every ladder tap.

**Cause.** The transistor rows land every stub on its met2 track with a via, but
the resistor arrays' pins are met3 stubs, and the bands that placed them started
each met2 track under the stub with no via2. The buses then joined the tracks to
everything except the resistors.

**Fix.** Every track that starts on a met3 stub gets a via2 array there. LVS
matched on the next run.
