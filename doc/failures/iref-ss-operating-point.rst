Operating point lost at ss with a W=0.42, L=20 nfet
===================================================

The first bounded start-up used an nfet_01v8 of W=0.42 and L=20. At ss, 0 C,
ngspice could not find the operating point of the cell even with VSTORE at
0 V: gmin and source stepping both failed. The same device at L=8, or at W=1
and L=20, converged. No nfet of W=0.42 and L=20 is used in the cells.
