"""Sizing of the gadres OTA: settling models, device tables and the sizer."""
