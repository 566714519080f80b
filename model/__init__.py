"""Behavioural model of the modulator and its decimator"""
