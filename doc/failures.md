# Design failures

Each failure met while building the macro, with its cause and fix. Figures are schematic unless
marked otherwise.

## Comparator

- **Latch decided wrong at 10 mV (tt).** The NAND SR latch sat directly on the StrongARM outputs,
  and the NMOS under the held state loaded one side more than the other, which acted as a
  state-dependent offset. Two-inverter buffers now isolate each StrongARM output from the SR latch.
- **Preamp noise 335 uV and gain 6.3 with a 16/0.15 pair.** Short-channel output conductance
  capped the gain, and the 620 MHz band let in too much noise. The pair is now 52/0.3 with 20 kohm
  loads, for a bandwidth of 230 to 300 MHz.
- **Preamp bandwidth 193 MHz at ss, 1.7 V, 85 C.** The poly loads run high there and the hot pair
  loses gm. The bias branch was cut to 3.4 uA with a 14x tail, so more of the current budget reaches
  the pair, and the loads were shortened from 22 to 20 um.
- **Bias and preamp drew 62.8 uA at ff_hot.** The bias current rises by about 20 % at that corner.
  The bias resistor was lengthened from 305 to 320 um.
- **Preamp bench read 122 uA.** The operating point left the load latch's SR latch metastable and
  drawing crowbar current. The load latch in that bench now has its own supply.

## Integration

- **Whole-ADC transient at 5,000 accepted points a microsecond.** Every driver and latch edge rang
  the package inductance against lightly damped on-chip capacitance. FIXME
