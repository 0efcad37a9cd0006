"""Layout of the integrator core"""
