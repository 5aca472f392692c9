* ug_pgate switched core supply and power-on reset of the sequencer

.subckt ug_pgate vdd pd vdd_seq seq_rst_n gnd

* HEADER
* Thick oxide for its off-leakage in power-down (15 nA at ff and 125 C). A 1.08 V
* gate leaves it barely above threshold at ss and -40 C, so it is 200 um wide to
* hold the sequencer's drop near 10 mV there.
xhead vdd_seq pd vdd vdd sg13_hv_pmos w=200u l=0.45u as=68p ad=68p ps=400.68u pd=400.68u

* DECOUPLING
xcdec vdd_seq gnd cap_cmim w=100u l=100u   $ about 15 pF, carries the clock-edge charge of the registers

* RESET DELAY
* The clear device also drains vdd_seq through xrdel in power-down, so the reset
* restarts from zero even after a short pulse of pd.
xrdel vdd_seq rc gnd rppd w=0.5u l=60u b=1   $ about 62 kohm with its bend, rppd for its small temperature drift
xcdel rc gnd cap_cmim w=36u l=36u             $ about 2 pF, 44 to 70 ns to the inverter threshold
xclr rc pd gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESET BUFFER ON VDD_SEQ
* Long first stage to keep crossbar current low on the slow RC ramp
xi1p rcb rc vdd_seq vdd_seq sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n rcb rc gnd gnd sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p seq_rst_n rcb vdd_seq vdd_seq sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n seq_rst_n rcb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
cw_rc rc gnd 5f              $ estimate, delay node
cw_rcb rcb gnd 3f            $ estimate, between stages
cw_rst seq_rst_n gnd 20f     $ estimate, reset route into the sequencer
cw_seq vdd_seq gnd 100f      $ estimate, switched rail across the sequencer
.ends ug_pgate
