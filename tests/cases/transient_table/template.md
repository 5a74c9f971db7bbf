# Study

@ATTEMPT@

@TIED@

@MODEL@
