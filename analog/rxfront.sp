* ----------------------------------------------------------------------------
* rxfront.sp   receiver termination, pad and slicer input switches
* ----------------------------------------------------------------------------

* The eye is specified at inpe, after the even slicer's input switch.
.subckt rxfront pad vref cal inpe inme inpo inmo inps inms vdd vss

* Termination and pad
Xterm  pad  vss                           term
Xpad   pad  vss                           pad

* Input switches, even, odd and scan
Xswe   pad  vref cal inpe inme vdd vss    calsw
Xswo   pad  vref cal inpo inmo vdd vss    calsw
Xsws   pad  vref cal inps inms vdd vss    calsw
.ends rxfront
