* anp_signdet sign detector

.subckt anp_signdet vdd vss vddd rf_p rf_n lo_p lo_n hold_en cmp_clk cmp

* sampler onto the hold capacitors
xsampler vdd vss rf_p rf_n lo_p lo_n hold_en hold_p hold_n anp_sampler

* comparator, cmp high when hold_p is above hold_n
xcompare vddd vss hold_p hold_n cmp_clk cmp anp_strongarm

* hold nets between the two cells
xwire_p hold_p vss cparasitic c=10f
xwire_n hold_n vss cparasitic c=10f

* hold common mode at the sampler's bias
* Without it the hold capacitors start from their leakage level (0.88 V at typical) and are still
* near 0.75 V at the first comparison, where the comparator's offset is larger.
xholdbias vdd vss hold_p hold_n anp_holdbias

.ends anp_signdet
