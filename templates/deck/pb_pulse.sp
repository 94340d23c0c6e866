* pb_pulse.sp -- CLASH playback deck (::clash::playback::minPulse): trials
* of one min_pulse_width table point of a clock pin, each in a window of
* its own in one run.  This deck is the playback's own; it shares no
* template or timeline with the characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below).
* The clock sits at its base level (low for a high pulse, high for a low
* one).  Each trial j: the data takes the old level; a 400 ps pulse
* stores it; the data takes the new level (the clock at its base level);
* the trial pulse, its width 50% to 50%, both ramps of the clock's
* transition (a pulse narrower than its ramp is a triangle).  b_<j> reads
* the output before the trial pulse, f_<j> 400 ps after its last ramp.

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
