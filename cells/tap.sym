cell tap
class welltap

port VPWR power
port VGND ground
