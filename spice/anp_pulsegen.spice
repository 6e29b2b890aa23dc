* anp_pulsegen monocycle generator

.subckt anp_pulsegen vdd vss clk data gen_en pw1 pw0 lf_p lf_n clk_buf ib_dly1 ib_dly2 ib_shp ib_ota1 ib_ota2

* clock receiver, data and enable registers, launch latch
xinbuf vdd vss clk data gen_en c clk_buf a dq anp_inbuf

* edges b and c
xdelay1 vdd vss a b pw1 pw0 ib_dly1 anp_delay
xdelay2 vdd vss b c pw1 pw0 ib_dly2 anp_delay

* steered pulls and output network
* The shaper's pull sink runs from ib_shp and its push source from ib_ota2. One OTA holds
* the shared node, so the second OTA reference feeds the push mirror instead.
xshaper vdd vss a b c dq lf_p lf_n hold ib_shp ib_ota2 anp_shaper

* hold node buffer
xota vdd vss hold hold ib_ota1 anp_ota

* estimated wire loads
xwire_lfp lf_p vss cparasitic c=10f
xwire_lfn lf_n vss cparasitic c=10f
xwire_hold hold vss cparasitic c=5f
xwire_ck clk_buf vss cparasitic c=5f
xwire_a a vss cparasitic c=3f
xwire_b b vss cparasitic c=3f
xwire_c c vss cparasitic c=3f

.ends anp_pulsegen
