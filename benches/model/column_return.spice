Tomtick model block run: the column array bench's ground return
* The runner puts the kit header ahead of this text, with the params length
* (um) and volts, the return's length and the ground swing across it.

xreturn top 0 0 sky130_fd_pr__res_high_po_0p35 l={length}
vswing top 0 {volts}

.control
op
let ohms = volts / abs(i(vswing))
echo "return_ohms = $&ohms"
.endc
.end
