* Ideal cells for the retention bench. A constant 5 nA pulls Q towards mid-rail whenever Q is
* left floating, so with the bench's 2 fF load Q leaves its 0.195 V band after
* (50 fF + 2 fF) * 0.195 V / 5 nA = 2.028 us.

* Edge-triggered: the master follows D while CLK is low, the slave drives Q while CLK is high
.subckt flop CLK D Q VGND VNB VPB VPWR
SMASTER D m VGND CLK clock_low
CMASTER m VGND 50f
EBUFFER buffered VGND m VGND 1
SSLAVE buffered Q CLK VGND clock_high
CQ Q VGND 50f
BLEAK Q VGND I=5n*tanh((v(Q)-v(VPWR)/2)/0.05)
.model clock_high sw vt=0.975 vh=0 ron=1k roff=1e15
.model clock_low sw vt=-0.975 vh=0 ron=1k roff=1e15
.ends flop

* Transparent while CLK is high, so D changed after the edge reaches Q
.subckt latch CLK D Q VGND VNB VPB VPWR
SPASS D Q CLK VGND clock_high
CQ Q VGND 50f
BLEAK Q VGND I=5n*tanh((v(Q)-v(VPWR)/2)/0.05)
.model clock_high sw vt=0.975 vh=0 ron=1k roff=1e15
.ends latch
