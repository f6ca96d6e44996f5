"""Receiver model of channel response, noise and offset"""
