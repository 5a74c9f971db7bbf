# Predictions

@SUMMARY@

@TABLE@

@FORMS@
