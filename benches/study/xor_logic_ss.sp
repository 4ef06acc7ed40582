* XOR-XNOR cell logic levels, ss 1.6 V 100 C, all input states and transitions

* The runner writes the kit paths from $PDK_ROOT into the run folder.
.include kit_ss.spice

* The cell is read from a copy of the cell CDL in the run folder, with X put in
* front of every M line, because the kit models are subcircuits.
.include hewfet_xor_xnor_1.sim.cdl

.temp 100
.param supply=1.6

* INPUT SEQUENCE
* AB = 00 01 00 10 00 11 01 10 01 11 10 11 00, 3 ns per state with 100 ps edges.
* The sequence passes every one of the twelve transitions between the four states once.
Va a 0 PWL(
+ 0 0 3n 0 3.1n 0 6n 0
+ 6.1n 0 9n 0 9.1n {supply} 12n {supply}
+ 12.1n 0 15n 0 15.1n {supply} 18n {supply}
+ 18.1n 0 21n 0 21.1n {supply} 24n {supply}
+ 24.1n 0 27n 0 27.1n {supply} 30n {supply}
+ 30.1n {supply} 33n {supply} 33.1n {supply} 36n {supply}
+ 36.1n 0)
Vb b 0 PWL(
+ 0 0 3n 0 3.1n {supply} 6n {supply}
+ 6.1n 0 9n 0 9.1n 0 12n 0
+ 12.1n 0 15n 0 15.1n {supply} 18n {supply}
+ 18.1n {supply} 21n {supply} 21.1n 0 24n 0
+ 24.1n {supply} 27n {supply} 27.1n {supply} 30n {supply}
+ 30.1n 0 33n 0 33.1n {supply} 36n {supply}
+ 36.1n 0)

* CELL AND LOADS
Vp vpwr 0 {supply}
Xdut a b x xn 0 0 vpwr vpwr hewfet_xor_xnor_1
Cx x 0 5f
Cxn xn 0 5f

.control
set noaskquit
tran 1p 39n 0 5p

* SETTLED LEVELS
* Sampled 50 ps before the end of each state.
meas tran vx_s00 find v(x) at=2.95n
meas tran vxn_s00 find v(xn) at=2.95n
meas tran vx_s01 find v(x) at=5.95n
meas tran vxn_s01 find v(xn) at=5.95n
meas tran vx_s02 find v(x) at=8.95n
meas tran vxn_s02 find v(xn) at=8.95n
meas tran vx_s03 find v(x) at=11.95n
meas tran vxn_s03 find v(xn) at=11.95n
meas tran vx_s04 find v(x) at=14.95n
meas tran vxn_s04 find v(xn) at=14.95n
meas tran vx_s05 find v(x) at=17.95n
meas tran vxn_s05 find v(xn) at=17.95n
meas tran vx_s06 find v(x) at=20.95n
meas tran vxn_s06 find v(xn) at=20.95n
meas tran vx_s07 find v(x) at=23.95n
meas tran vxn_s07 find v(xn) at=23.95n
meas tran vx_s08 find v(x) at=26.95n
meas tran vxn_s08 find v(xn) at=26.95n
meas tran vx_s09 find v(x) at=29.95n
meas tran vxn_s09 find v(xn) at=29.95n
meas tran vx_s10 find v(x) at=32.95n
meas tran vxn_s10 find v(xn) at=32.95n
meas tran vx_s11 find v(x) at=35.95n
meas tran vxn_s11 find v(xn) at=35.95n
meas tran vx_s12 find v(x) at=38.95n
meas tran vxn_s12 find v(xn) at=38.95n
.endc

.end
