"""ensclk loop model"""
