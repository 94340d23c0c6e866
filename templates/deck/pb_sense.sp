* pb_sense.sp -- CLASH playback deck (::clash::playback::sense): the
* timing_sense and timing_type of a flip-flop's clock -> output arc from
* one run.  This deck is the playback's own; it shares no template or
* timeline with the characterisation's decks.
*
* The cell is written at the top level (its ports are the nodes below).
* The clock makes one cycle a period: it rises at the start of a cycle
* and falls halfway.  The data takes a new level a quarter period after
* each rise (while the clock is high) and again three quarters in (while
* it is low); the level present at the rises runs through 0 and 1 so that
* successive rises capture different and equal levels.  The output is
* read (.meas lines o_<k>_<phase>) just before each rise (pre), before the
* data change under the high clock (hi1), before the fall (hi2) and before
* the data change under the low clock (lo1): an output move between pre
* and hi1 follows a clock rise, between hi2 and lo1 a clock fall, the
* others a data change.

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
