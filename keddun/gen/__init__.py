"""Small-cell generator (issue 16): diffusion-sharing rows, Metal1 only, closed tap rings."""
