# Core

@RB_TABLE@
