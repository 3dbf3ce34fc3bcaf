# touchless-backscatter

touchless-backscatter is the record-and-uplink channel of an ultrasonically powered neural-recording mote on SKY130. It takes a differential electrode signal of up to ±10 mV and sends it back as linear amplitude modulation of the piezo's own voltage. The active rectifier that powers the mote also serves as a synchronous upconverter: the modulator draws a baseband message current from the rectified node, and because the pass devices conduct only near each carrier peak, the per-cycle peak of the piezo voltage follows that current. The technique is the one of *A 0.8 mm³ Ultrasonic Implantable Wireless Neural Recording System with Linear AM Backscattering* (ISSCC 2019, paper 17.5).

```
 piezo 1.78 MHz, 3.2 to 4.5 V peak, 4 kOhm
   pzp/pzn --> bridge (x-coupled NMOS, 2 pass PMOS) --> VRECT (store 130 pF) --> ldo --> VDD 1.8 V
                 ^ gatep/gaten                          |
            comparator x2 --> clockshift --> clk        +--> por --> por_n
                                              |
                          clk, por_n --> sequencer (SystemVerilog, d_cosim) --> drivers
                                                        chopa/chopb, phi1/phi2, mod_en
   vinp/vinn --> chopper --> ota (gain 10, chopped at f_r/32) --> modulator
                                        modulator sinks I_m = k (I_B + v_od/R_tri) from VRECT
```

## Design

The rectifier is a cross-coupled pair of nfet_g5v0d10v5 devices to ground and two pfet_g5v0d10v5 pass devices to VRECT, each driven by a common-gate comparator of its terminal against VRECT. A comparator opens its pass device when the terminal rises about 0.25 V above VRECT and closes it with a small positive offset, near 17 uA of forward current, so that the driver delay ends the conduction close to zero current. A blanking node allows one turn-on per carrier cycle. Without it, the jump of the terminal when the current stops can fire the comparator again and give the clock a second edge. The pzp comparator's gate drive also feeds `clockshift`, which makes the 1.8 V carrier clock.

The 130 pF store (72 MIM units) holds VRECT, and a two-stage LDO with a pfet_g5v0d10v5 pass device makes VDD = 1.5 VREF from it. A delayed PMOS holds the pass gate at VRECT for about 1 us after a fast VRECT edge, so VDD cannot overshoot at pulse arrival. The POR compares VRECT with VDD through two res_high_po dividers, so that its release level does not move with threshold voltages. A carrier detector that runs from its own hold capacitor discharges VRECT and VDD below 0.1 V within about 1.2 us of the carrier stopping, so every pulse starts from the same state.

The sequencer (`rtl/sequencer.sv`) runs inside ngspice through d_cosim with Icarus. After the POR release and a two-flop synchronizer, it precharges the OTA inputs (phi1, 4 cycles), resets the feedback capacitors while the chopper grounds the electrode side of Cin (phi2, 12 cycles), and then chops at f_r/32 with half a carrier cycle between chopa and chopb. Its five-bit counter restarts from START = 6 on every release, which puts each chop edge 14 carrier cycles after a staircase step at the typical corner.

The OTA is a current-reuse pair of pfet_01v8_lvt and nfet_01v8 devices with capacitive feedback (Cin/Cf = 10) and a CMFB loop. The modulator forces the OTA output across a triode pfet_01v8 pair, in series with res_high_po resistors that take about two thirds of the voltage, through pfet_01v8_lvt super source followers. A replica loop sets the triode gates, so that k/R_tri tracks a res_high_po reference. The current of one follower branch is mirrored ten times and sunk from VRECT through an nfet_g5v0d10v5 cascode, so that I_m = k (I_B + v_od/R_tri) reaches VRECT alone and the VDD load does not depend on the signal.

Devices were sized from gm/ID tables that `design/gmid.py` makes from ngspice sweeps of the kit's devices. Each device carries its reason in a comment beside it.

### Measurement

`measure/envelope.py` reads the `wrdata` file of a bench. It takes the peak of the differential piezo voltage in every carrier cycle, finds the chop phases from the chip's own chop nodes, and averages the peaks over the last half of each phase. Each phase value minus the mean of its two neighbours, times the chop sign and halved, is the demodulated subcarrier amplitude. The electrode input passes through the same operator, so a linear channel fits exactly. The gain is the slope of the best-fit line of output against input, and the nonlinearity is the largest distance from that line as a share of the fitted output span over 20 mV.

## Results

RESULTS_TABLE

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus Verilog, the sky130A process kit under `$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run the channel at the typical corner and plot its piezo envelope:

```
make typical
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make pulse-time` times one staircase pulse at the slow corner, and `make gmid` writes the gm/ID tables that the devices were sized from.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit per block, and `channel.spice`, the top level |
| `rtl/` | The sequencer in SystemVerilog |
| `benches/` | ngspice testbenches, one per figure group |
| `measure/` | Envelope extraction from transient runs, and its plot |
| `design/` | The gm/ID table generator |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests, test inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | The design review, the design failures met so far |
