# Core

@TABLE@

@RB_TABLE@
