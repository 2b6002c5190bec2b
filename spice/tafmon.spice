* tafmon brown-out and power-on-reset macro, 1.8 V domain

.subckt tafmon vdd vss vref trim4 trim3 trim2 trim1 trim0 test_mode centre rst_n vdd_ok imon

xbias vdd vss nbias pbias imon tafmon_bias
xdivider vdd vss trim0 trim1 trim2 trim3 trim4 ok test_mode centre tap tafmon_divider
xcomparator vdd vss tap vref nbias ok tafmon_comparator
xdelay vdd vss ok nbias pbias vref rst_n vdd_ok tafmon_delay

* estimated wire loads, 0.2 fF/um over the floorplan's routes
cwire_nbias nbias vss 54f
cwire_pbias pbias vss 24f
cwire_tap tap vss 12f
cwire_vref vref vss 20f
cwire_ok ok vss 36f
cwire_vdd_ok vdd_ok vss 10f
cwire_rst rst_n vss 16f

.ends tafmon
