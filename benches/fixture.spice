* Channel fixture
.option klu

* Device bypass halves the cost of a channel transient. It is set here, for the
* transient decks alone, because it corrupts DC sweeps and small-signal runs.
.option bypass=1
.include ../cells/channel.spice
.param vdd=1.8 vpk=3.2 fc=1.78e6 t0=2u tc={1/fc}

* piezo source impedance, 4 kOhm split across both terminals
rpzp sp spr 2k
vsense spr pzp 0
rpzn sn pzn 2k
rfloat sn 0 100meg

* electrodes, 10 kOhm per side at 0 V common mode
relp ep vinp 10k
reln en vinn 10k

* bench references: 1.2 V through 1 kOhm, 1 uA into the bias diode
vref_source vref_s 0 1.2
rref vref_s vref 1k
ibias_source 0 ibias 1u

xchip pzp pzn vinp vinn vref ibias 0 channel
