* =============================================================================
* nonda.spice  NONDA clock doubler, top cell
* =============================================================================

.subckt nonda in outp outn trim3 trim2 trim1 trim0 vdd vss
xbal   in inp inn vb_in vbt vdd vss balun
xsplit inp inn rf_p rf_n lo_p lo_n vb_rf vb_lo vss splitter
xcore  rf_p rf_n lo_p lo_n gp gn vbn vdd vss gilbert
xbuf   gp gn bp bn outp outn vbn vdd vss buffer
xbias  vbn vbt vb_in vb_rf vb_lo vbu vdd vss bias
xtrim  bp bn trim3 trim2 trim1 trim0 vbu vdd vss trim_dac
.ends nonda
