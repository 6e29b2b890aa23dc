.subckt anp_mixer a b
.ends
.subckt anp_vco a b
.ends
