* Outputs held at the input level
* Expects the output sources voutp and voutn. The level is v(iinp) with no
* input current, read from a first operating point, and hold_level keeps it
* in the const plot for later use.
.control
setplot const
let hold_level = 0
op
let hold_level = v(iinp)
alter voutp dc = hold_level
alter voutn dc = hold_level
.endc
