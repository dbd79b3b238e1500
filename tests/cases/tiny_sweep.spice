* Tiny operating-point sweep in the trim bench format

vsup sup 0 dc 3
rtop sup vtemp 1k tc1=-2e-3
rbottom vtemp 0 1k
rprobe_top sup probe 3.3k
rprobe_bottom probe 0 1k

.control
set num_threads=1
set numdgt=10
alter vsup dc=3
foreach tc -40 27 125
  option temp=$tc
  op
  let i_ptat_ok = v(probe)
  echo "trim_point $tc 3 $curplot"
  print v(vtemp) i_ptat_ok
end
alter vsup dc=3.6
foreach tc -40 27 125
  option temp=$tc
  op
  let i_ptat_ok = v(probe)
  echo "trim_point $tc 3.6 $curplot"
  print v(vtemp) i_ptat_ok
end
.endc
.end
