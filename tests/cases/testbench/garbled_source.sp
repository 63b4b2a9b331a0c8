garbled_source.sp    B source with neither v= nor i=
* ==============================================================================
* garbled_source.sp    Deck whose B source has no voltage or current
* ==============================================================================

VDD vdd 0 {vdd}
BX a 0 q=1

.end
