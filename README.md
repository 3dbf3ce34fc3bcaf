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
