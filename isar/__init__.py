"""isar converter: production trim and measurement code."""
