# Study

@ATTEMPT@

@MODEL@
