"""ermlc measurement and design scripts."""
