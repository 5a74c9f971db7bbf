# Predictions

TABLE

@SUMMARY@

@FORMS@

@GRID@
