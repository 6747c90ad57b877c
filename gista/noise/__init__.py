"""Noise budget: phase noise estimates from simulated impulse sensitivities and device noise."""
