* wiring between blocks as estimated before the top cell was drawn, about 100 um of routing
* each; make adds these lines to the top level for the schematic runs
cw_tri  TRI VSS 30f
cw_ramp ramp VSS 20f
cw_sq   SQ  VSS 10f
cw_xp   xp  VSS 20f
cw_xn   xn  VSS 20f
cw_d    d   VSS 5f
cw_clk  CLK VSS 10f
cw_ibm  ibm VSS 15f
cw_ibc  ibc VSS 15f
cw_ibd  ibd VSS 15f
