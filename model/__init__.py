"""Impasta's phase-domain model: the fine loop, the start-up sequence and their fits."""
