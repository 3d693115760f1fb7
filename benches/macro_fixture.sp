* Seacap whole-circuit fixture
.param period=7.8125u tclk=0.5u
.param vcm={(vp+vn)/2}

.include sources_fixture.sp
.include sensor_fixture.sp

* The bench that includes this fixture drives the ready count on count3 to count0.

* output and ready loads
COUT out 0 2p
CREADY ready 0 50f

* macro
XDUT vdd 0 vp vn vcm top bot ctr clk pd trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ count3 count2 count1 count0 out ready seacap_top
