# Predictions

@SUMMARY@

@TABLE@

@FORMS@

@GRID@
