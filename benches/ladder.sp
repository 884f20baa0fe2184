alnflash ladder: tap voltages and Thevenin resistance

* reference pins through 10 ohm
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp t80 10
rrefn refn t0 10
vvss vss 0 0

* ladder of 20 segments, tap d on node td
xsegment1 t0 t1 t2 t3 t4 vss ladder_segment
xsegment2 t4 t5 t6 t7 t8 vss ladder_segment
xsegment3 t8 t9 t10 t11 t12 vss ladder_segment
xsegment4 t12 t13 t14 t15 t16 vss ladder_segment
xsegment5 t16 t17 t18 t19 t20 vss ladder_segment
xsegment6 t20 t21 t22 t23 t24 vss ladder_segment
xsegment7 t24 t25 t26 t27 t28 vss ladder_segment
xsegment8 t28 t29 t30 t31 t32 vss ladder_segment
xsegment9 t32 t33 t34 t35 t36 vss ladder_segment
xsegment10 t36 t37 t38 t39 t40 vss ladder_segment
xsegment11 t40 t41 t42 t43 t44 vss ladder_segment
xsegment12 t44 t45 t46 t47 t48 vss ladder_segment
xsegment13 t48 t49 t50 t51 t52 vss ladder_segment
xsegment14 t52 t53 t54 t55 t56 vss ladder_segment
xsegment15 t56 t57 t58 t59 t60 vss ladder_segment
xsegment16 t60 t61 t62 t63 t64 vss ladder_segment
xsegment17 t64 t65 t66 t67 t68 vss ladder_segment
xsegment18 t68 t69 t70 t71 t72 vss ladder_segment
xsegment19 t72 t73 t74 t75 t76 vss ladder_segment
xsegment20 t76 t77 t78 t79 t80 vss ladder_segment

.control
set num_threads=1
op
echo "ladder: operating point done"

* worst tap error against the pin voltages
let worst_error = 0
foreach d 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80
  let ideal = v(refn) + $d * (v(refp) - v(refn)) / 80
  let error = abs(v(t$d) - ideal)
  if error > worst_error
    let worst_error = error
  end
end
let tap_error_mv = worst_error * 1000
let ladder_current_ua = -i(vrefp) * 1e6
print ladder_current_ua
print tap_error_mv

* worst Thevenin resistance over the inner taps
echo "ladder: Thevenin sweep over 79 taps"
setplot const
let worst_r = 0
foreach d 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79
  tf v(t$d) vrefp
  let r = output_impedance_at_v(t$d)
  if r > worst_r
    let const.worst_r = r
  end
  destroy $curplot
end
let thevenin_ohm = worst_r
print thevenin_ohm
.endc

.end
