* A deck (below this describing line) whose title line reads as an .include of nokit_absent.sp and whose next line includes divider_upper.sp; tests/test_cache.py: a title is never read
.include nokit_absent.sp
.include "$inputs/divider_upper.sp"
.control
op
echo DONE
.endc
.end
