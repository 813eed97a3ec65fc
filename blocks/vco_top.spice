* VCO top level
.include build/seq/vco_seq.spice
.subckt vco_top VDDA VDDD VSS EN REFCLK IREF BAND TRIM1 TRIM0 VTUNE OUTP OUTN READY
XLD TANKP TANKN VDDA ind_diff
XCORE TANKP TANKN S T VG VGD PU FC HOLD BAND TRIM0 TRIM1 VTUNE VDDA VSS vco_core
XLT S T ind_tail
XBUF TANKP TANKN OUTP OUTN VG PU VDDA VSS vco_buf
XBIAS IREF VG VGD FC HOLD PU VDDA VSS vco_bias
XSEQ REFCLK EN PU FC HOLD READY VDDD VSS vco_seq

* wire loads between blocks, 0.1 fF/um of metal 3 to 5
* The drawn core's own wiring comes with its extraction.
CWTP TANKP VSS 12f
CWTN TANKN VSS 12f
CWS S VSS 8f
CWT T VSS 8f
CWVG VG VSS 25f
CWVGD VGD VSS 25f
CWPU PU VSS 40f
CWFC FC VSS 15f
CWHOLD HOLD VSS 15f
CWOP OUTP VSS 6f
CWON OUTN VSS 6f
.ends vco_top
