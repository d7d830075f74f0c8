TISRA-LOCK cold lock from mid-code with the replica step
* ============================================================================
* lock.sp : cold lock, lock time and replica pole
* ============================================================================
.param vdd=1.2 vddd=1.2
.include logic_cosim.inc
.include tisra_lock_dut.inc
.include cold_start.inc
.include lock_run.inc
.end
