Divider trim switches shunted by their own leakage
==================================================

The first divider used pfet_01v8_lvt trim switches (W=4, L=0.35), chosen for
their on-resistance at ss, 0 C and 1.2 V. The block bench (``div`` in
``benches/blocks/blocks.toml``) then gave a trim range of +6.8 % and a step
from code 15 to 16 of -6.5 % at ff, 70 C, against +20 % and +1.25 %. Off
lvt devices leak nanoamperes there, which is comparable with the 46 nA
divider current, so every open switch shunted its segment.

The switches are now standard-Vt pfet_01v8. The short segments sit at the
top of the chain, where no switch loses more than about 0.2 V of gate drive,
and the two long segments use W=4, L=0.25, which is 35 kOhm on at ss, 0 C
and leaks under a picoampere at ff, 70 C. The same bench gives 19.86 to
19.98 % of range and 1.17 to 1.31 % per step at the five corners it runs.
