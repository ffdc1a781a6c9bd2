Reference follows VSTORE through its source followers
=====================================================

The first anise_vref schematic tied the drains of the two source followers
(M2, M4) straight to VSTORE. With a PTAT 5 nA bias, VREF moved by 5.9 mV at
tt, 5.9 mV at ss and 5.8 mV at ff between VSTORE of 1.2 and 1.95 V, against a
limit of 3 mV.

The unit mirrors changed their current by only 1.5 % over that range. Holding
the follower drains at a fixed voltage cut the change to 0.6 mV, so the drain
dependence of the subthreshold followers was the cause. Lengthening them from
L=4 to L=8 or 16 did not help.

Each follower now has an nfet_01v8_lvt cascode (W=5, L=0.5) whose gate shares
the follower gate, so the follower drain sits one lvt gate-source voltage below
that gate and no longer sees VSTORE. The bench gives 1.34 mV at tt, 1.45 mV at
ss and 1.28 mV at ff, and the cascodes leave at least 0.2 V across the PMOS
mirrors at ss, 0 C and 1.2 V.
