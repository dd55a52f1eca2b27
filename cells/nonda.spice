* =============================================================================
* nonda.spice  NONDA clock doubler, top cell
* =============================================================================

.subckt nonda in outp outn trim3 trim2 trim1 trim0 vdd vss
xsplit in rf lo rf_ref lo_ref vb_rf vb_lo vss splitter
xcore  rf lo rf_ref lo_ref gp gn vbn vdd vss gilbert
xbuf   gp gn bp bn outp outn vbn vdd vss buffer
xbias  vbn vb_rf vb_lo vbu vdd vss bias
xtrim  bp bn trim3 trim2 trim1 trim0 vbu vdd vss trim_dac
.ends nonda
