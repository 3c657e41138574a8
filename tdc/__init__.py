"""TexDeadTimeTDC measurement code and model."""
