* pb_lsense.sp -- CLASH playback deck (::clash::playback::latchSense):
* the timing_sense and timing_type of a latch's enable -> output and
* data -> output arcs from one run.  This deck is the playback's own; it
* shares no template or timeline with the characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below).
* The latch starts open and closes; then each cycle the data takes a new
* level while the latch is closed, the latch opens, the data goes to the
* other level and back while it is open, and the latch closes.  The
* output is read (.meas lines o_<i>) 10 ps before each of these events
* and at the end: an output move between two reads follows the event
* between them.

.include "@MODEL@"
.temp @TEMP@
.option temp=@TEMP@
* Gear integration, as in every playback and characterisation deck.
.option method=gear
.option minbreak=1e-15

@CELL@

vpbvdd vdd 0 @VDD@
vpbvss vss 0 0
vpbclk @CLK@ 0 PWL(@CLK_PWL@)
vpbd @D@ 0 PWL(@D_PWL@)
cpbload @OUT@ 0 @LOAD@

@MEAS@

.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.end
