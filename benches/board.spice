.include core_board.spice

* MODE PIN
* hl is driven as by a small logic gate (2 kohm out) with 100 ps edges. Both levels of the
* pulse are 0 V, so every bench starts in HG. A bench selects HL for its small-signal
* analyses by altering the DC value, and moves hl in a transient by altering the pulse.
vhl hl_gate 0 dc 0 pulse(0 0 0 100p 100p 1 2)
rhl hl_gate hl 2k

* ENABLE PIN
* en follows the supply through the same 2 kohm, so the amplifier is on in every bench and
* stays on through each supply ramp. A fixed source at the supply's final level would sit up
* to 1.89 V above vdd at the start of a ramp, far beyond the 0.18 V that en may reach above it.
een en_gate 0 vdd 0 1
ren en_gate en 2k
