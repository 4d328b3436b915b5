trim search of dtc_core at a bias current set by each row
* ============================================================================
* trim_bias.spice  trim search at the ibias_ua of a row's at
* ============================================================================

.include trim_search.spice
.end
