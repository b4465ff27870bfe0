* TRANSIENT REACHED ITS END
* Included after every tran and resume, with transient_case and transient_end set. A transient
* that stops early leaves the control code running on what it has. One that writes no plot
* leaves the last plot current, which then counts only if it grew (a resumed run).
let transient_reached = 0
let transient_points = 0
let transient_reached = time[length(time) - 1]
let transient_points = length(time)
if $?transient_plot
  strcmp transient_other $curplot $transient_plot
  if ($transient_other eq 0) and (transient_points le $transient_count)
    let transient_reached = 0
  end
end
if transient_reached lt $transient_end - 1p
  echo "error: $transient_case stopped at $&transient_reached s, before $transient_end s"
  quit 1
end
set transient_plot = $curplot
set transient_count = $&transient_points
