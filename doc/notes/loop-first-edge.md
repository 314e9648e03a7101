# Loop bench: first fb edge taken from the wrong run

In the CI run on the extracted ring, the loop bench at tt stopped with "transistor run corrected with the wrong sign": the step read -6594 ps instead of about -1100 ps.
The reference of the transistor run is placed on the first fb edge of the prerun, which holds vctrl with a 10 ohm source and holds the pump.
At tt the transistor run's first fb edge came at 13.7 ns against 20.0 ns in the prerun, four ring cycles earlier: the divider's dynamic latches start from whatever the operating point leaves, and the small difference between the two decks started it in another state.
Fix: a start run of the transistor run's own deck with the reference held low (30 ns) gives the first fb edge, and the bench fails unless the transistor run's first fb edge falls within 10 ps of it.
The prerun still gives the core's frequency at the preset.
