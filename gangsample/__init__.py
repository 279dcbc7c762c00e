"""Measurement code of the gangsample-frontend benches."""
