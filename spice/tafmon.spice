* tafmon brown-out and power-on-reset macro, 1.8 V domain

.subckt tafmon vdd vss vref trim4 trim3 trim2 trim1 trim0 test_mode rst_n vdd_ok imon

xbias vdd vss nbias pbias imon tafmon_bias
xdivider vdd vss trim0 trim1 trim2 trim3 trim4 vdd_ok test_mode tap tafmon_divider
xcomparator vdd vss tap vref nbias vdd_ok tafmon_comparator
xdelay vdd vss vdd_ok nbias pbias rst_n tafmon_delay

* estimated wire loads, 0.2 fF/um over the floorplan's routes
cwire_nbias nbias vss 54f
cwire_pbias pbias vss 24f
cwire_tap tap vss 12f
cwire_vref vref vss 20f
cwire_ok vdd_ok vss 36f
cwire_rst rst_n vss 16f

.ends tafmon
