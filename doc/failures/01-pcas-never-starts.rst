PMOS cascode bias that never starts
===================================

**Seen.** The first power-up transient at tt (``signoff sim signoff/farl.toml
function --corner tt``, design of commit c6081ea before its bias fix) ended with
every tap at 0.208 V, va at 0 V and 300 uA from the supply.

**Cause.** pcas was made by an NMOS copy of Ndio pulling current through a PMOS
diode. Ndio only gets current through Pref's cascode, whose gate is pcas. At
power-up pcas sits a threshold below vdd, so every PMOS cascode is off, Ndio
stays dark and pcas never comes down. The start-up kick then pulls pg to the
rail with no core current to show for it.

**Fix.** pcas now comes from its own uncascoded core unit, mirrored down through
an NMOS pair into the lvt diode (farl_mirrors, XPB_2, XNPD, XNPB, XPCB). No bias
that a cascode needs may depend on a cascoded branch.
