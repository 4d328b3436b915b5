trim search of dtc_core with its phase detector and tap multiplexer
* ============================================================================
* trim.spice  start-up trim search and tap errors of dtc_core
* ============================================================================

* ngspice keeps the last .param of a name, so this default would override an
* ibias_ua given by a row's at. Rows that move ibias use trim_bias instead.
.param ibias_ua = 10

.include trim_search.spice
.end
