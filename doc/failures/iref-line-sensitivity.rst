Unit current that followed VSTORE
=================================

The reference voltage must stay within 1 mV of its 1.5 V value from VSTORE of
1.15 V up at ss and 0 C. Block bench ``vref_line`` (reference, current
reference and comparator, VSTORE falling from 1.95 to 1.0 V at 0.1 V/ms) gave
5.7 to 8.7 mV on the first loop and 3.0 to 3.3 mV on the rebuilt one, over ten
samples at ss. VGS1 of the reference follows the log of I0, and I0 rose by
31 % (first loop) and then by 12 % (rebuilt loop) from 1.2 to 1.95 V.

The rise came from the drains of the MN2 units, which sit on VBP and so follow
VSTORE one for one, while MN1's drain is its own gate. Longer channels did not
help: the pfet mirrors at L=8 and L=12 and the nfet pair at L=8 each left the
loop's rise between 7.5 and 11.7 %. A bench-only test with an ideal cascode
bias on the MN2 drains brought it under 0.4 %, and ideal cascodes on the pfet
mirrors left it at 8.7 to 10.4 %.

The MN2 units now share an nfet_01v8_lvt cascode (MCAS, W=16 L=1) whose gate is
VBN. It holds their drains about 0.13 V above NS, just in saturation, which is
close to the drain voltage that a low VSTORE leaves them anyway, so the current
does not step as the cascode runs out of headroom near 1.2 V at ss. I0 moved
by less than 0.4 % from 1.2 to 1.95 V at tt, ss and ff, and fell by about 9 %,
for which the reference's followers were widened from W=6.2 to W=6.6 to keep it
flat in temperature. ``vref_line`` now gives 0.76 to 0.89 mV over ten samples
at ss (``signoff sim benches/blocks/blocks.toml vref_line --corner ss
--samples 10``), with VREF inside 1 mV from 1.13 to 1.14 V up.
