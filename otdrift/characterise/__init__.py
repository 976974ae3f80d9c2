"""Measurement of one cell at one corner"""
