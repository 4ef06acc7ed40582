# XOR-XNOR input loading

hewfet_xor_xnor_1 is built around the ten-transistor XOR-XNOR with feedback keepers from the thesis "A High Performance Modulo 2^n+1 Squarer Design Based on Carbon Nanotube Technology" (Section 3.4.1, Figure 16). In that core a pass pFET pair connects A or B straight to the xor node, and a pass nFET pair does the same for the xnor node. Our cell adds an inverter on each internal node. X = A xor B is driven by the inverter on the xnor node and XN by the inverter on the xor node, so no input connects to an output pin.

Two cases were raised against the bare core, and we simulated both for the bare core (a) and for the buffered cell (b):

- Case 1. With B = 0 and a load on X, a rising A charges X through the pass pFET, so the driver of A carries the output load. A Liberty pin capacitance cannot express this, and delay tables built with ideal input ramps hide it.
- Case 4. With B = 0, X loaded with 10 fF at 1.8 V and a rising A, the A source supplies about 32 fJ and VPWR almost none, so an energy figure taken from VPWR alone leaves out what the cell takes from its inputs.

## Setup

- ngspice-45 in batch mode, single-threaded, with the combined SKY130 model library. Cases 1 and 4 run at tt, 1.8 V, 25 C.
- The combined library defines the 1.8 V FETs as subcircuits and sets `.option scale=1.0u` itself, so w and l in um need no unit suffix. The M lines of the cell CDL are rejected as they are ("could not find a valid modelname"). The runner therefore writes a simulation copy of the CDL into the run folder with an X put in front of every line that begins with M. Nothing else changes and cells/ is not edited.
- The bare core is a subcircuit in the deck with the ten core devices of the cell at the same sizes. Its X is the xor node and its XN the xnor node.
- In case 1, A is driven by the kit's sky130_fd_sc_hd__inv_1, whose input is an ideal 100 ps ramp from 1.8 V to 0 starting at 1 ns. A 0 V source between the inverter output and A measures the current into A. B is held at 0 by an ideal source and XN is unloaded. Delay is taken from 50 % of A to 50 % of X, and the slew of A from 20 % to 80 %, the thresholds of the kit Liberty files.
- In case 4, A is an ideal 100 ps ramp from 0 to 1.8 V and B an ideal 0 V source. The energy of each source is the integral of its voltage times the current it delivers.
- Charges and energies are integrated from 0.8 ns to 4 ns. Every output has settled to its rail by 4 ns.
- Every value is counted as delivered by the source into the cell. A negative value means the source took charge or energy back.

## Case 1 results

| Cell | X load | Charge into A | Increase over 0 fF | Charge into B | Charge from VPWR | A to X delay | A slew 20-80 % |
|---|---|---|---|---|---|---|---|
| core (a) | 0 fF | 14.9 fC | | -13.0 fC | -1.3 fC | 105.7 ps | 117.8 ps |
| core (a) | 20 fF | 50.6 fC | 35.7 fC | -19.4 fC | 5.1 fC | 375.2 ps | 201.0 ps |
| buffered (b) | 0 fF | 19.2 fC | | -17.4 fC | 0.8 fC | 93.2 ps | 137.1 ps |
| buffered (b) | 20 fF | 19.2 fC | 0.0 fC | -17.4 fC | 37.0 fC | 215.2 ps | 137.4 ps |

C·V of the 20 fF load at 1.8 V is 36.0 fC.

## Case 4 results

| Cell | X load | Energy from A | Energy from B | Energy from VPWR | Charge into A | Charge into B |
|---|---|---|---|---|---|---|
| core (a) | 0 fF | 19.7 fJ | 0.0 fJ | -4.4 fJ | 14.8 fC | -11.8 fC |
| core (a) | 10 fF | 51.8 fJ | 0.0 fJ | -1.7 fJ | 32.6 fC | -13.3 fC |
| buffered (b) | 0 fF | 27.1 fJ | 0.0 fJ | -1.9 fJ | 18.9 fC | -15.8 fC |
| buffered (b) | 10 fF | 27.1 fJ | 0.0 fJ | 31.0 fJ | 18.9 fC | -15.8 fC |

C·V² of the 10 fF load at 1.8 V is 32.4 fJ.

## Logic at ss

The buffered cell was also run at ss, 1.6 V, 100 C with 5 fF on X and on XN. Ideal inputs with 100 ps edges step through a sequence that contains each of the twelve transitions between the four input states once, holding each state for 3 ns. Levels are sampled 50 ps before the end of each state and must lie within 0.16 V (10 %) of the expected rail.

| Step | AB | X | XN |
|---|---|---|---|
| 0 | 00 | 0.000 V | 1.600 V |
| 1 | 01 | 1.600 V | 0.000 V |
| 2 | 00 | 0.000 V | 1.600 V |
| 3 | 10 | 1.600 V | 0.000 V |
| 4 | 00 | 0.000 V | 1.600 V |
| 5 | 11 | 0.000 V | 1.600 V |
| 6 | 01 | 1.600 V | 0.000 V |
| 7 | 10 | 1.600 V | 0.000 V |
| 8 | 01 | 1.600 V | 0.000 V |
| 9 | 11 | 0.000 V | 1.600 V |
| 10 | 10 | 1.600 V | 0.000 V |
| 11 | 11 | 0.000 V | 1.600 V |
| 12 | 00 | 0.000 V | 1.600 V |

Every sample is at its rail to within 1 mV.

## Conclusion

- Case 1 holds for the bare core. The 20 fF load raises the charge into A by 35.7 fC, which matches C·V (36.0 fC). The load also slows the driver's own edge on A from 118 ps to 201 ps, and the A to X delay grows from 106 ps to 375 ps. An ideal ramp on A would not show the slower edge.
- Case 1 does not hold for the buffered cell. The charge into A is 19.2 fC with and without the load, and the slew on A stays at 137 ps. The load only slows the output inverter (93 ps to 215 ps). A still takes 19.2 fC per rising edge with B = 0, which is about 10.7 fF at 1.8 V. That is more than twice the 4.4 fF that the kit's sky130_fd_sc_hd__xor2_1 lists on A at tt, and part of it flows through the pass pFET into the xor node rather than into a gate. The A capacitance of our cell should therefore be taken from the charge drawn with a real driver. Only B = 0 with a rising A was run here.
- Case 4 holds for the bare core. With 10 fF on X the energy from A rises by 32.1 fJ (C·V² is 32.4 fJ) while VPWR delivers -1.7 fJ. The total from A is 51.8 fJ, more than the 32 fJ of the case, because A also charges the core's own nodes.
- Case 4 does not hold for the buffered cell as stated. The energy of the 10 fF load comes from VPWR (32.9 fJ more than unloaded), and the energy from A stays at 27.1 fJ. A VPWR-only figure still leaves out those 27.1 fJ per rising A edge. Because it does not depend on the load, it can be accounted for in the driving cell through the input capacitance of A.
- B at 0 V delivers no energy, but 11.8 fC to 19.4 fC flows back into it in both cells as the xnor node discharges through the pass nFET. A real driver holding B low has to sink this charge.
- The buffered cell gives full-rail outputs at ss, 1.6 V, 100 C in all four states after every transition.

## Reproducing

From the repository root:

```
python3 benches/study/run_xor_input_load.py
```

The runner writes the simulation copy of the CDL into build/study/xor_input_load/ and build/study/xor_logic_ss/, then runs `ngspice -b benches/study/xor_input_load.sp` and `ngspice -b benches/study/xor_logic_ss.sp` one after the other in those folders with OMP_NUM_THREADS=1. It keeps ngspice.log and results.txt there, prints the tables above and exits non-zero if ngspice fails, a measurement is missing or a level is off its rail. The two runs take about 22 s together. The tt deck can also be run by hand:

```
mkdir -p build/study/xor_input_load
sed 's/^M/XM/' cells/hewfet_xor_xnor_1.cdl > build/study/xor_input_load/hewfet_xor_xnor_1.sim.cdl
cd build/study/xor_input_load && OMP_NUM_THREADS=1 ngspice -b ../../../benches/study/xor_input_load.sp
```
