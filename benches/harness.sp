* tafmon macro with its bench sources and loads; the deck gives vsupply

* Gear integration: trapezoidal rings on the small nodes of the delay's
* discharge latch at 100 ns steps and once flipped it (failure log).
.option method=gear

xdut vdd 0 vref trim4 trim3 trim2 trim1 trim0 test_mode centre rst_n vdd_ok imon tafmon

* supply and reference
rsupply supply vdd 1
breference reference 0 v = min(v(vdd), 1.0)
rreference reference vref 10k

* loads: rst_n's next stage, one flip-flop input and 50 fF on vdd_ok
crst_n rst_n 0 0.5p
cvdd_ok vdd_ok 0 52f

* trim pins at the supply's level through 1 kohm; code 16 unless altered
vforce4 force4 0 dc 1
vforce3 force3 0 dc 0
vforce2 force2 0 dc 0
vforce1 force1 0 dc 0
vforce0 force0 0 dc 0
btrim4 trim4_drive 0 v = v(vdd) * v(force4)
btrim3 trim3_drive 0 v = v(vdd) * v(force3)
btrim2 trim2_drive 0 v = v(vdd) * v(force2)
btrim1 trim1_drive 0 v = v(vdd) * v(force1)
btrim0 trim0_drive 0 v = v(vdd) * v(force0)
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
vtest_mode_pattern test_mode_pattern 0 dc 0
btest_mode_drive test_mode_drive 0 v = v(vdd) * v(test_mode_pattern)
rtest_mode test_mode_drive test_mode 1k
vcentre_pattern centre_pattern 0 dc 0
bcentre_drive centre_drive 0 v = v(vdd) * v(centre_pattern)
rcentre centre_drive centre 1k
