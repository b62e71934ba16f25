"""Ocapick's Python model: channels, PRBS7 and the lane's measurements.

The model's figures are estimates and say so; the channels are the project's own models and claim
compliance with no standard.
"""
