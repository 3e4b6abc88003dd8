* the macro with its drivers and loads, and the bench crystal of the run's range

.include crystal.sp
.include macro_drive.sp

xxtal xi xo hipxo_crystal fs={xtal_fs} cm={xtal_cm} c0={xtal_c0} kick={kick} kick_cold={kick_cold}
