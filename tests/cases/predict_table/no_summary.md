# Predictions

@TABLE@

@FORMS@

@GRID@
