"""Scripts of the cooqclk clock generator."""
