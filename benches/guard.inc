* ==============================================================================
*  guard.inc  --  trim code as a node voltage for control scripts
* ==============================================================================

vcodeprobe codeprobe 0 {code}
rcodeprobe codeprobe 0 1meg
