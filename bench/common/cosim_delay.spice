* output delay of the co-simulated logic (d_cosim's own default is 1 ns): the clock to Q of the
* kit's sg13g2_dfrbp_1 at its lightest load in the cell libraries, 0.19 ns typical (1.2 V, 25 C),
* 0.29 ns slow (1.08 V, 125 C) and 0.13 ns fast (1.32 V, -40 C), chosen here by the supply
.param tcq={vdd < 1.1 ? 290e-12 : (vdd > 1.3 ? 130e-12 : 190e-12)}
