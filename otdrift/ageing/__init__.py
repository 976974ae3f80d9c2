"""NBTI ageing of the pFETs"""
