# Core

@TABLE@
