* Bench harness around vco_top
* The including deck must drive en_cmd, refclk_cmd, band_cmd, trim1_cmd and
* trim0_cmd (0 or {vddd}), and vtune_cmd.

* IP supplies, measured through 0 V sources
VSUPA supa 0 {vdd}
VIDDA supa vdda 0
VSUPD supd 0 {vddd}
VIDDD supd vddd 0

* bench supplies, not measured
VBENCH vbench 0 {vdd}
VBENCHD vbenchd 0 {vddd}

* drivers, two inverters each for real edges
XENA en_cmd 0 0 vbenchd vbenchd en_n sky130_fd_sc_hd__inv_2
XENB en_n 0 0 vbenchd vbenchd en sky130_fd_sc_hd__inv_4
XCKA refclk_cmd 0 0 vbenchd vbenchd refclk_n sky130_fd_sc_hd__inv_2
XCKB refclk_n 0 0 vbenchd vbenchd refclk sky130_fd_sc_hd__inv_4
XBDA band_cmd 0 0 vbenchd vbenchd band_n sky130_fd_sc_hd__inv_2
XBDB band_n 0 0 vbenchd vbenchd band sky130_fd_sc_hd__inv_2
XT1A trim1_cmd 0 0 vbenchd vbenchd trim1_n sky130_fd_sc_hd__inv_2
XT1B trim1_n 0 0 vbenchd vbenchd trim1 sky130_fd_sc_hd__inv_2
XT0A trim0_cmd 0 0 vbenchd vbenchd trim0_n sky130_fd_sc_hd__inv_2
XT0B trim0_n 0 0 vbenchd vbenchd trim0 sky130_fd_sc_hd__inv_2

* IREF mirror on the bench supply
IREFB pref 0 100u
XPREF pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=103 ps=103
XPOUT iref_src pref vbench vbench sky130_fd_pr__pfet_01v8 W=80 L=1 nf=40 ad=11.6 as=11.6 pd=103 ps=103
VIREF iref_src iref 0

* VTUNE through the loop filter's 1 kohm
RVTUNE vtune_cmd vtune 1k

XDUT vdda vddd 0 en refclk iref band trim1 trim0 vtune outp outn ready vco_top

* output load, divider clock pair and wire
CWIREP outp 0 20f
CWIREN outn 0 20f
XLOAD outp outn vbench 0 divider_load
CREADY ready 0 10f
