# Study

@ATTEMPT@

@FIRST@

tied table

@GAIN@

@GAIN_K@

@BASE_WELLS@

@WELLS@

@LOOP@

@MODEL@
