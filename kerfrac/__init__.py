"""kerfrac bench and measurement support."""
