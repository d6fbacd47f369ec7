# leiwake-ifchain

leiwake-ifchain is the duty-cycled IF strip of a 2.4 GHz wake-up receiver on IHP SG13G2. It takes
the mixer's differential IF output (26 to 74 MHz), amplifies it in five self-biased inverter
stages and detects the energy of 500 kb/s two-slot PPM in a square-law rectifier. The strip wakes
for 100 ns in every 1 us slot, and a pulse arrives 20 ns after enable.

Each gain stage is a pseudo-differential pair of CMOS inverters with Nauta common-mode control
(two self-loaded and two cross-coupled inverters), an rppd feedback resistor behind a switch that
opens in sleep, precharge transmission gates from input to output, and a PMOS header. The
cap_cmim coupling capacitors keep their charge through sleep and every coupling node is
precharged to its own bias point at wake-up, so no bias time constant is waited for.

```
        Cin           Cc1           Cc2           Cc3           Cc4
 inp --||--[stage1]--||--[stage2]--||--[stage3]--||--[stage3]--||--[stage2]--[rectifier]-- det
 inn --||--   (each line is a differential pair)                                  |    |  det_ref
 iref ------------------------------------------------------------[bias_mirror]--+----+
 clk, rst_n, run --[sequencer]-- en, pre, rel --[control]-- en_o, en_b, pre_o, pre_b, rel_o, rel_b
```

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| inp, inn | input | mixer IF output, 1 kohm differential source, AC coupled inside |
| iref | input | 10 uA into the pin while en is high |
| en | input | 1 powers the stages, mirror and rectifier and closes the Rf switches |
| pre | input | 1 shorts every stage input to its output |
| rel | input | 1 connects the detector filters, 0 holds det and det_ref |
| det, det_ref | output | held detector voltage and its reference, compared as det - det_ref by the demodulator. At most 0.3 pF and 1 nA of leakage on each, leakages matched |

The sequencer (`rtl/sequencer.sv`) has the ports clk (100 MHz), rst_n (asynchronous assert,
synchronous release), run, en, pre and rel. run is a synchronous level. en rises on the first
rising clock edge that samples run high, slots then follow every 100 cycles, and a slot that has
started always completes when run falls. The first three slots after power-up or a long idle are
not valid, because the coupling capacitors must first be recharged.

| time from enable | en | pre | rel |
| --- | --- | --- | --- |
| 0 ns | 1 | 1 | 0 |
| 10 ns | 1 | 0 | 0 |
| 20 ns | 1 | 0 | 1 |
| 95 ns (falling clock edge) | 1 | 0 | 0 |
| 100 ns to 1 us | 0 | 0 | 0 |

## Results

All figures are from the schematic (transistors with junction areas and estimated wire loads), at
the three locked corners. They come from `signoff run signoff/ifchain.toml` as `make test` ran it
in `.ci/run` on a fresh clone on 2026-12-19, with the verdict SIGNOFF OPEN because the rows below
the table are not built yet. Two such runs gave the same values. Nothing is extracted and no
model exists yet.

| row | limit | tt | slow_cold | fast_hot | source |
| --- | --- | --- | --- | --- | --- |
| gain, 26 to 74 MHz, from the source EMF to the rectifier input | at least 34 dB | 41.2 dB | 39.2 dB | 40.3 dB | schematic |
| start-up, slot 3 | at most 20 ns | 14.6 ns | 19.7 ns | 14.4 ns | schematic |
| input noise, 26 to 74 MHz (.noise estimate, awake) | at most 6 nV/rtHz | 4.47 | 5.31 | 4.57 | schematic |
| offset at the rectifier input, 3 sigma of 30 samples | within 50 mV | -9.0 to 10.0 mV | | | schematic |
| detection, 1 mV at 26 MHz | at least 3 mV | 18.2 mV | 18.6 mV | 11.8 mV | schematic |
| detection, 1 mV at 74 MHz | at least 3 mV | 13.1 mV | 8.7 mV | 9.5 mV | schematic |
| PPM symbols decoded wrongly | 0 | 0 | 0 | 0 | schematic |
| average supply current, sequencer included | at most 220 uA | 182 uA | | | schematic |
| latch margin, worst stage | at least 6 dB | 13.0 dB | 13.0 dB | 13.1 dB | schematic |
| start-up at tt (stretch) | at most 10 ns | 14.6 ns, missed | | | schematic |

The model rows, the sequencer's testbench and flow rows and the stretch rows on the model are not
measured yet. Start-up at slow_cold meets its limit by only 0.3 ns. The cold start from power-up
(slot 1, printed as startup_cold_ns) reads 63 ns at tt, 100 ns at slow_cold (not settled within
the window) and 22 ns at fast_hot, which is why the first three slots are not valid. Stage1 gives
72% of the noise at tt and stage2 21% (share_stage1_pct and share_stage2_pct of the noise bench).
At the offset run's worst seed, ppm at tt reads a lowest rise of 9.8 mV over four IF phases
(`make ppm-worst-offset`, recorded in doc/runs/ppm_worst_offset.txt).

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which
`make test` prints.

## Use

```
make sim     # the ppm bench at tt: the whole strip with the sequencer, printing its figures
make test    # the measurement tests, then signoff run on signoff/ifchain.toml, then the pending list
make ppm-worst-offset   # ppm at tt with the offset run's worst mismatch seed, recorded in doc/runs/
```

The project needs `signoff`, the sign-off command installed on the design machines, with
ngspice 45 (XSPICE and d_cosim), Icarus Verilog, Yosys and the IHP SG13G2 kit under `PDK_ROOT`.
Measurements are Python with numpy (`ifmeas/`), tested with pytest. They need no scipy routine
yet, so scipy is not installed. Only a run whose last line is
SIGNOFF PASS is signed off. While items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
| --- | --- |
| design/ | one SPICE subcircuit per block, and ifchain.spice above them |
| rtl/, syn/ | the sequencer, its synthesis to kit cells and its co-simulation view |
| benches/ | ngspice testbenches, one per figure group |
| ifmeas/ | measurements that ngspice cannot make alone |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | design notes and the design review |
