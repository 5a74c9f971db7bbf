# Predictions

@TABLE@
