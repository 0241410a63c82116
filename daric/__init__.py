"""Measurement code for the Daric front end: record parsing, extractors and bench post scripts."""
