* One source forces Q or QB through a switch, so that both halves of the butterfly
* come from the same cell instance and carry the same mismatch sample.
Vforce force 0 0
Vclose_q close_q 0 0
Vclose_qb close_qb 0 0
Sforce_q force q close_q 0 forcing_switch
Sforce_qb force qb close_qb 0 forcing_switch
.model forcing_switch sw vt=0.5 vh=0 ron={{ switch_on_ohm }} roff={{ switch_off_ohm }}
