.. ---------------------------------------------------------------------------
.. vref-level-window.rst: reference level below its block window at ff
.. ---------------------------------------------------------------------------

Reference Level Below Its Block Window at ff
============================================

The block row ``vref_level`` holds VREF between 0.40 and 0.50 V at every
corner. It was set for the first reference, which sat near 0.45 V. The
re-weighted reference (followers at W=6.6, biased by the rebuilt current
reference) gives 0.406 V at tt, 0.431 V at ss and 0.381 V at ff (``signoff sim
benches/blocks/blocks.toml vref --corner C``, schematic), so the row is missed
at ff and at ff, 70 C, 1.2 V (0.380 V).

The divider was re-centred on the new level (gain 3.20 at code 16), and the
untrimmed and trimmed threshold rows hold at every corner and sample on the
drawn core. The window of the block row is kept as it stands and its miss at
ff is recorded here.
