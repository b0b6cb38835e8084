"""KAODS measurements, sizing tables and behavioural model."""
