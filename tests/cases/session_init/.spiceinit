* ==============================================================================
*  .spiceinit  --  init file for the session tests
* ==============================================================================
set num_threads=1
set session_probe=read
