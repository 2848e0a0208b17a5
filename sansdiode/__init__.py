"""Measurement, trim search and bench post-processing for sansdiode-rectifier."""
