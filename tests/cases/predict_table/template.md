# Predictions

@SUMMARY@

@TABLE@
