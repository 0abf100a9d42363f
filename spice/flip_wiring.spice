* Drawn wiring of the flip wires inside flip_switch, from the hand count of widths and squares in
* the design notes (switch matrix layout). The extraction is capacitance only, so every deck that
* holds the drawn matrix puts these in series at its pins, beside the pad routes.
.param wire_vp=0.22 wire_la=0.25 wire_lb=0.29 wire_vn=0.26
