* bad_empty.sp -- a netlist that holds no .subckt, only this comment (robust.test).
