from scan import *
