"""Otdrift: cell characterisation with NBTI ageing"""
