channel: insertion loss and far-end coupling of the 6 mm trace at 4 GHz
* ----------------------------------------------------------------------------
* channel.sp   trace3 insertion loss and far-end coupling, .ac
* ----------------------------------------------------------------------------

.include $ROOT/channel/trace3.sp
.param wire=1

* ============================================================================
* Three copies, one line driven in each
* ============================================================================
* Each source gives 2 V behind 50 ohm, so the far-end voltage equals S21 and
* vdb of a far end reads in dB of S21 directly. Every end is held at 50 ohm.

* Victim driven
Vvictim  victim_source 0 dc 0 ac 2
Rvictim  victim_source victim_n2 50
Rvn1     victim_n1 0 50
Rvn3     victim_n3 0 50
Rvf1     victim_f1 0 50
Rvf2     victim_f2 0 50
Rvf3     victim_f3 0 50
Xvictim  victim_n1 victim_n2 victim_n3 victim_f1 victim_f2 victim_f3 0 trace3

* Neighbour 1 driven
Vfirst   first_source 0 dc 0 ac 2
Rfirst   first_source first_n1 50
Rfn2     first_n2 0 50
Rfn3     first_n3 0 50
Rff1     first_f1 0 50
Rff2     first_f2 0 50
Rff3     first_f3 0 50
Xfirst   first_n1 first_n2 first_n3 first_f1 first_f2 first_f3 0 trace3

* Neighbour 3 driven
Vthird   third_source 0 dc 0 ac 2
Rthird   third_source third_n3 50
Rtn1     third_n1 0 50
Rtn2     third_n2 0 50
Rtf1     third_f1 0 50
Rtf2     third_f2 0 50
Rtf3     third_f3 0 50
Xthird   third_n1 third_n2 third_n3 third_f1 third_f2 third_f3 0 trace3

.ac dec 100 10meg 40g

* ============================================================================
* Figures at 4 GHz
* ============================================================================

.control
run
meas ac s21_db   find vdb(victim_f2) at=4g
meas ac fext1_db find vdb(first_f2)  at=4g
meas ac fext3_db find vdb(third_f2)  at=4g
let loss = -s21_db
echo "loss_db = $&loss"
echo "fext_db = $&fext1_db"
echo "fext_db = $&fext3_db"
.endc

.end
