* ============================================================================
* hold_tie.spice  hold nodes tied to their sampled level in hold
* ============================================================================

* With the switch open the hold node floats at DC, and the operating point
* lands far from the sampled value or fails into a transient one. In hold
* (clock_state = 0) each hold node is tied to the level that the deck sets on
* vhold_p and vhold_n through 1 MH, above 60 GOhm from 10 kHz up. In track the
* 1e15 Ohm arm leaves the switch alone to set the node. The layout labels
* hold_p and hold_n, so the ties reach the extracted core too.

* A deck can lower the track arm with alterparam hold_tie_track_ohm where the
* 1e15 Ohm arm stops an operating point, and can shrink the inductance with
* alterparam hold_tie_henry where it ties the node hard in hold and takes the
* hold node's own admittance from the tie's current instead.
.param hold_tie_track_ohm=1e15
.param hold_tie_henry=1meg
.param hold_tie_ohm={1 + clock_state*hold_tie_track_ohm}
vhold_p  hold_level_p 0 dc 0
rhold_p  hold_level_p hold_tie_p {hold_tie_ohm}
lhold_p  hold_tie_p xdut.xcore.hold_p {hold_tie_henry}
vhold_n  hold_level_n 0 dc 0
rhold_n  hold_level_n hold_tie_n {hold_tie_ohm}
lhold_n  hold_tie_n xdut.xcore.hold_n {hold_tie_henry}
