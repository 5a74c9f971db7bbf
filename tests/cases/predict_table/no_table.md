# Predictions

TABLE
