"""Stico loop model and measurements"""
