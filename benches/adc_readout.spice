* One conversion of the converter decks: code, supply current and gate waveforms

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(done) v(d_0) v(d_1) v(d_2) v(d_3) v(d_4) v(d_5) v(d_6) v(d_7) v(d_8) v(d_9) i(vvdd)
save xcore.az xcore.azb xcore.scm xcore.scmb
save xcore.c1ts xcore.c1tsb xcore.c1tc xcore.c1tcb xcore.c1br xcore.c1brb xcore.c1ba xcore.c1bab xcore.c1bc xcore.c1bcb
save xcore.c3ts xcore.c3tsb xcore.c3tc xcore.c3tcb xcore.c3bv xcore.c3bvb xcore.c3br xcore.c3brb xcore.c3bc xcore.c3bcb
save xcore.c3ba xcore.c3bab xcore.c3bx xcore.c3bxb
save xcore.c5ts xcore.c5tsb xcore.c5tc xcore.c5tcb xcore.c5bc xcore.c5bcb xcore.c5bs xcore.c5bsb xcore.c5bx xcore.c5bxb
save xcore.sense1e xcore.sense1eb xcore.sense2e xcore.sense2eb xcore.sense1l xcore.sense1lb xcore.sense2l xcore.sense2lb

tran 10n $&tstop uic
rusage all

let half = supply / 2

* DONE of the judged conversion
meas tran tdone when v(done)=$&half rise=$&done_edge
let tstart = tdone - 64 / fclock
meas tran isupply avg i(vvdd) from=$&tstart to=$&tdone

* D is loaded with DONE
let tread = tdone + 50n

meas tran d0_v find v(d_0) at=$&tread
meas tran d1_v find v(d_1) at=$&tread
meas tran d2_v find v(d_2) at=$&tread
meas tran d3_v find v(d_3) at=$&tread
meas tran d4_v find v(d_4) at=$&tread
meas tran d5_v find v(d_5) at=$&tread
meas tran d6_v find v(d_6) at=$&tread
meas tran d7_v find v(d_7) at=$&tread
meas tran d8_v find v(d_8) at=$&tread
meas tran d9_v find v(d_9) at=$&tread
print tstart
print vinput
print supply

* gate nets of the ordered groups, for the opening order
wrdata gates.txt xcore.az xcore.azb xcore.scm xcore.scmb
+ xcore.c1ts xcore.c1tsb xcore.c1tc xcore.c1tcb xcore.c1br xcore.c1brb xcore.c1ba xcore.c1bab xcore.c1bc xcore.c1bcb
+ xcore.c3ts xcore.c3tsb xcore.c3tc xcore.c3tcb xcore.c3bv xcore.c3bvb xcore.c3br xcore.c3brb xcore.c3bc xcore.c3bcb
+ xcore.c3ba xcore.c3bab xcore.c3bx xcore.c3bxb
+ xcore.c5ts xcore.c5tsb xcore.c5tc xcore.c5tcb xcore.c5bc xcore.c5bcb xcore.c5bs xcore.c5bsb xcore.c5bx xcore.c5bxb
+ xcore.sense1e xcore.sense1eb xcore.sense2e xcore.sense2eb xcore.sense1l xcore.sense1lb xcore.sense2l xcore.sense2lb
.endc
