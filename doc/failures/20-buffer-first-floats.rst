Buffer output device resting on leakage with en low
===================================================

**Seen.** The enable bench on the first cut of the enable switches (commit
974d706, rerun on a scratch copy of the final netlist with XEN removed, folders
noxen_tt, noxen_ss_cold and noxen_ff_hot under /tmp/farl_scratch/final) held
``first`` at 1.389 V with en low at ss_cold, 231 mV under vdd. It sat 42 mV
under vdd at tt and 16 mV under at ff_hot. The supply current was 0.38 nA,
0.84 nA and 61.7 nA, so nothing was wrong yet.

**Cause.** With pg at vdd the buffer's bias is off, and so are M3, M4 and the
cascodes MC1 and MC2. Nothing drives ``first`` except their leakage and the
0.5 pF cap to vdd, so M6 (six pfet_01v8_lvt w=2 l=1) rests at a VSG set by the
ratio of two leakages. A sample whose MC1 leaks more than M3 lets ``first``
sink further and turns M6 on into w_0, which XNW is holding at vss.

**Fix.** XEN, a pfet_01v8 w=0.42 l=1 from vdd to ``first`` with its gate on
en, holds M6 at VSG 0 with en low. With en high it is off, leaks about 1 pA
into ``first`` at ff_hot and adds about 1 fF to a node that already has
0.5 pF, so the buffer runs as before. farl_buffer gains the port en, which
the stability benches tie to vdd. The supply current with en low is now
0.46 nA, 0.16 nA and 49.6 nA (tt, ss_cold, ff_hot), and at ff_hot 36 nA of it
is M6 itself at VSG 0.
