held-current error of one copier

VDD VDD 0 {vdd}
VSS VSS 0 0

* bias the sinks at J = 10 uA and the cascode from a weak diode
IBN VDD VBN 10u
XBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the copier's sink unit
INC VDD VNC 1.25u
XNC VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; the mirror's cascode diode

* source Iref/4 from a pfet mirror, so that the copier holds 3 Iref/4
ISRC SG VSS 2.5u
XSRCD SG SG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the mirror's p unit
XSRC SD SG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steer the source into the receive bus, or dump it
XSTEER SD STEER RXBUS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the loop's steering switch
XDUMP SD DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the loop's dump switch

* load both buses as in ft_loop
CRX RXBUS VSS 1.06p
CTX TXBUS VSS 1.06p

* meter the copier under test on both buses
VMRX RXBUS RX 0
VMTX TXBUS TX 0
XDUT RX TX REP SAMPLE RECEIVE SEND REPLICA RECOVER VBN VNC VDD VSS ft_copier
RREP REP VSS 1meg

* Send into a second copier that receives all the time, so that the
* transmit bus sits at a receiver's input level as in operation.
XLOAD TXBUS LOADTX LOADREP VDD VDD VSS VSS VSS VBN VNC VDD VSS ft_copier
RLOADTX LOADTX VSS 1meg
RLOADREP LOADREP VSS 1meg

* Drive the controls through 2 kOhm with 1 ns edges, as the switch driver does.
* The source steps onto the bus at 100 ns, the sample switch opens at 600 ns,
* the receive switch 3 ns later and the send switch closes at 606 ns.
VSAMPLE SAMPLE_SRC 0 pwl(0 {vdd} 600n {vdd} 601n 0)
VRECEIVE RECEIVE_SRC 0 pwl(0 {vdd} 603n {vdd} 604n 0)
VSEND SEND_SRC 0 pwl(0 0 606n 0 607n {vdd})
VSTEER STEER_SRC 0 pwl(0 0 100n 0 101n {vdd} 603n {vdd} 604n 0)
VDUMP DUMP_SRC 0 pwl(0 {vdd} 100n {vdd} 101n 0 603n 0 604n {vdd})
RSAMPLE SAMPLE_SRC SAMPLE 2k
RRECEIVE RECEIVE_SRC RECEIVE 2k
RSEND SEND_SRC SEND 2k
RSTEER STEER_SRC STEER 2k
RDUMP DUMP_SRC DUMP 2k
RREPLICA VSS REPLICA 2k
RRECOVER VSS RECOVER 2k

* Integrate with Gear, because the trapezoidal rule rings from step to step
* on the metered bus currents.
.option method=gear

.control
set num_threads=1
save i(vmrx) i(vmtx)
echo "copier_unit: receive 500 ns, send 500 ns"
tran 1n 1110n

* average the last 50 ns of each phase
let received = 1
let sent = 1
meas tran received avg i(vmrx) from=545n to=595n
meas tran sent avg i(vmtx) from=1050n to=1100n
if (received eq 1) + (sent eq 1) > 0
  echo "copier_unit: a measure failed"
  quit 1
end

let received_ua = received * 1e6
let sent_ua = sent * 1e6
let error_na = (sent - received) * 1e9
echo "received_ua = $&received_ua"
echo "sent_ua = $&sent_ua"
echo "error_na = $&error_na"
.endc
.end
