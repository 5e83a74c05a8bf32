* no devices
