Unknown-output watch in the reset test
======================================

The watch that counts any output turning unknown compared `$time` with
zero. `$time` is rounded to the bench's 1 ns time unit, so the first
reset sample at 1 ps printed its time as 0, and an output turning
unknown in the first half nanosecond would not have been counted by the
watch. The reset samples themselves were not affected. The watch now
compares `$realtime`, and failure messages print real times in
nanoseconds.
