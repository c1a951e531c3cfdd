"""cadrung linearity arithmetic and models."""
