# =============================================================================
# spec_runs_command.tcl   targets read from a command the reader must not run
# =============================================================================

set spec [exec cat /etc/hostname]
