"""ascwakedriver bench tools"""
