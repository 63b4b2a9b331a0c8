no_sources.sp    Deck with no V or B source
* ==============================================================================
* no_sources.sp    Deck that only includes its parts
* ==============================================================================

.include header.spice
.include dut.inc

* VDD is given by the header in this deck
.end
